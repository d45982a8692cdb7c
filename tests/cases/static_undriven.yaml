# an inverter reading a net that nothing drives
cell: static_undriven
template: static
inputs: [A]
outputs: {Y: "!A"}
sizes: {n: 0.5, p: 1.0}
gates:
  - {name: first, type: inv, inputs: [B], output: Y}
