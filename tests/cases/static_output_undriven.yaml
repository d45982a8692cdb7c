# output Z without a gate
cell: static_output_undriven
template: static
inputs: [A]
outputs: {Y: "!A", Z: "A"}
sizes: {n: 0.5, p: 1.0}
gates:
  - {name: first, type: inv, inputs: [A], output: Y}
