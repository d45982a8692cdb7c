cell: static_garbled
template: static
inputs: [CK, PRE
outputs:
  CLK: "CK"
sizes: {n: 0.5, p: 1.0}
gates:
  - {name: drive, type: inv, inputs: [CK], output: CLK}
