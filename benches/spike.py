"""Spike depth of the dual-rail cells, as signoff's spike bench."""

import sys

from ubdiff.sim import cellbench

sys.exit(cellbench.main("spike"))
