cell: ubdiff_and2_1
template: lvdcsl
inputs: [A, B
stages:
  - output: Y
    function: "A & B"
    true: "A & B"
    false: "A_N | B_N"
