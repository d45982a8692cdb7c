"""Capacitance of A against B in every output stage, as signoff's symmetry bench."""

import sys

from ubdiff.sim import abcap

sys.exit(abcap.main())
