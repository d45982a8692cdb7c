# two inverters on one output
cell: static_two_drivers
template: static
inputs: [A]
outputs: {Y: "!A"}
sizes: {n: 0.5, p: 1.0}
gates:
  - {name: first, type: inv, inputs: [A], output: Y}
  - {name: second, type: inv, inputs: [A], output: Y}
