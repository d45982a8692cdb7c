"""Output load mismatch of the dual-rail cells, as signoff's mismatch bench."""

import sys

from ubdiff.sim import cellbench

sys.exit(cellbench.main("mismatch"))
