"""Non-overlap gaps, input window and CLK delay of the phase generator, as signoff's phase bench."""

import sys

from ubdiff.sim import phase

sys.exit(phase.main())
