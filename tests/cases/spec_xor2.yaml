cell: ubdiff_xor2_1
template: lvdcsl
description: dual-rail XOR2 and XNOR2
inputs: [A, B]
legal: ""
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
  P3: 0.70
  P4: 0.70
  T3: 0.80
  T4: 0.80
  T1: 1.00
  T2: 1.00
  T7: 1.00
  T8: 1.00
  T5: 0.30
  T6: 0.30
  tree: 0.80
