"""Lowest working supply of the dual-rail cells over twice the model threshold, as signoff's vmin bench."""

import sys

from ubdiff.sim import vmin

sys.exit(vmin.main())
