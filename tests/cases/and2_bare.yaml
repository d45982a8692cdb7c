# dual-rail AND2 whose false side is A_N | B_N, so the node between A and B joins those two devices alone
cell: ubdiff_and2_bare
template: lvdcsl
description: dual-rail AND2 and NAND2
inputs: [A, B]
stages:
  - output: Y
    function: "A & B"
    true: "A & B"
    false: "A_N | B_N"
sizes:
  P1: 0.50
  P2: 0.50
  H3: 1.00
  H4: 1.00
  P3: 1.00
  P4: 1.00
  T3: 0.50
  T4: 0.50
  T1: 0.30
  T2: 0.30
  T7: 0.80
  T8: 0.80
  T5: 0.30
  T6: 0.30
  tree: 0.40
