# a gate driving the cell input
cell: static_drives_input
template: static
inputs: [A]
outputs: {Y: "!A"}
sizes: {n: 0.5, p: 1.0}
gates:
  - {name: first, type: inv, inputs: [A], output: Y}
  - {name: back, type: inv, inputs: [Y], output: A}
