# record of ubdiff_buf_1 from its typ characterisation run, rounded to four places
kind: static
cell: ubdiff_buf_1
area_um2: 32.6592
ports: [A, Y, VDD, VSS]
inputs: [A]
clock: ''
slews_ns: [0.02, 0.06, 0.15, 0.4]
loads_pf: [0.01, 0.03, 0.07, 0.15]
constraint_slews_ns: [0.02, 0.15]
capacitance_pf: {A: 0.0031}
leakage_nw:
- {when: '!A', value: 0.1623}
- {when: A, value: 0.1245}
cell_leakage_nw: 0.1623
arcs:
- output: Y
  edge: rise
  related: A
  related_edge: rise
  type: combinational
  sense: positive_unate
  delay_ns:
  - [0.0728, 0.1048, 0.1666, 0.29]
  - [0.0903, 0.1222, 0.1842, 0.3077]
  - [0.1274, 0.1594, 0.2213, 0.3447]
  - [0.195, 0.2289, 0.2908, 0.414]
  transition_ns:
  - [0.0341, 0.0774, 0.1666, 0.3454]
  - [0.0341, 0.0774, 0.1663, 0.3458]
  - [0.036, 0.0778, 0.1665, 0.3461]
  - [0.0459, 0.0827, 0.1682, 0.3465]
  energy_pj:
  - [0.0065, 0.0067, 0.0067, 0.0065]
  - [0.0062, 0.0064, 0.0064, 0.0063]
  - [0.0061, 0.0062, 0.0063, 0.0062]
  - [0.0065, 0.0066, 0.0066, 0.0064]
- output: Y
  edge: fall
  related: A
  related_edge: fall
  type: combinational
  sense: positive_unate
  delay_ns:
  - [0.0737, 0.1069, 0.1705, 0.2972]
  - [0.0903, 0.1236, 0.1875, 0.3142]
  - [0.123, 0.1566, 0.2204, 0.3472]
  - [0.1755, 0.211, 0.2752, 0.4018]
  transition_ns:
  - [0.0339, 0.0753, 0.1603, 0.3318]
  - [0.034, 0.0753, 0.1603, 0.3314]
  - [0.0363, 0.076, 0.1604, 0.3315]
  - [0.0451, 0.0812, 0.1627, 0.3324]
  energy_pj:
  - [0.0104, 0.0106, 0.0107, 0.0107]
  - [0.0101, 0.0104, 0.0105, 0.0105]
  - [0.01, 0.0102, 0.0104, 0.0105]
  - [0.0104, 0.0105, 0.0107, 0.0108]
constraints: []
input_energy_pj:
  A: {rise: 0.0, fall: 0.0}
corner: typ
process: tt
vdd: 1.2
temp: 25
functions: {Y: A}
latch: null

