# a gate driving the VSS supply as if it were a signal
cell: static_supply_output
template: static
inputs: [A]
outputs: {Y: "A"}
sizes: {n: 0.5, p: 1.0}
gates:
  - {name: first, type: inv, inputs: [A], output: VSS}
  - {name: second, type: inv, inputs: [VSS], output: Y}
