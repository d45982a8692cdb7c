# an inverter ring of three beside the output inverter
cell: static_ring
template: static
inputs: [A]
outputs: {Y: "!A"}
sizes: {n: 0.5, p: 1.0}
gates:
  - {name: first, type: inv, inputs: [A], output: Y}
  - {name: ring0, type: inv, inputs: [ring2], output: ring0}
  - {name: ring1, type: inv, inputs: [ring0], output: ring1}
  - {name: ring2, type: inv, inputs: [ring1], output: ring2}
