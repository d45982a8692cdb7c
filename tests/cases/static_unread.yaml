# a gate output that no gate or port reads
cell: static_unread
template: static
inputs: [A]
outputs: {Y: "!A"}
sizes: {n: 0.5, p: 1.0}
gates:
  - {name: first, type: inv, inputs: [A], output: Y}
  - {name: spare, type: inv, inputs: [A], output: unused}
