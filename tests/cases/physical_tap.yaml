# substrate and NWell ties for the tapless row cells
cell: ubdiff_tap_1
template: tap
description: ties VSS to the substrate and VDD to the NWell
width: 2
