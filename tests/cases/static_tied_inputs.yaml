# a NAND2 with both inputs on one net
cell: static_tied_inputs
template: static
inputs: [A]
outputs: {Y: "!A"}
sizes: {n: 0.5, p: 1.0}
gates:
  - {name: both, type: nand2, inputs: [A, A], output: Y}
