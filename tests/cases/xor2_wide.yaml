# ubdiff_xor2_1 with P3 and P4 at 1.2 um, which the strip holds only as two fingers each
cell: ubdiff_xor2_wide
template: lvdcsl
description: dual-rail XOR2 and XNOR2
inputs: [A, B]
stages:
  - output: Y
    function: "A ^ B"
    true: "A & B_N | A_N & B"
    false: "A & B | A_N & B_N"
sizes:
  P1: 0.50
  P2: 0.50
  H3: 1.00
  H4: 1.00
  P3: 1.20
  P4: 1.20
  T3: 0.50
  T4: 0.50
  T1: 0.30
  T2: 0.30
  T7: 0.80
  T8: 0.80
  T5: 0.30
  T6: 0.30
  tree: 0.40
