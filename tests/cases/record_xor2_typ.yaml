# ubdiff_xor2_1 at typ with made-up numbers, for the Liberty and Verilog writer tests
cell: ubdiff_xor2_1
corner: typ
process: tt
vdd: 1.2
temp: 25.0
area_um2: 90.72
ports: [A, A_N, B, B_N, CLK, CLK_N, BIAS, Y, Y_N, VDD, VSS]
inputs: [A, A_N, B, B_N]
stages:
  - {output: Y, function: "A ^ B"}
slews_ns: [0.02, 0.06, 0.15, 0.4]
loads_pf: [0.001, 0.0025, 0.006, 0.015]
constraint_slews_ns: [0.02, 0.15]
capacitance_pf: {A: 0.0009, A_N: 0.00092, B: 0.00088, B_N: 0.0009, CLK: 0.0046, CLK_N: 0.004, BIAS: 0.001}
leakage_nw:
  - {when: "!CLK & CLK_N & A & A_N & B & B_N", value: 0.22}
  - {when: "CLK & !CLK_N & A & !A_N & B & !B_N", value: 0.31}
  - {when: "CLK & !CLK_N & A & !A_N & !B & B_N", value: 0.29}
cell_leakage_nw: 0.2733
input_energy_pj: {A: {rise: 0.0033, fall: 0.0002}, A_N: {rise: 0.0033, fall: 0.0002}, B: {rise: 0.0033, fall: 0.0005}, B_N: {rise: 0.0029, fall: 0.0008}}
arcs:
  - output: Y
    edge: fall
    related: CLK
    state: "A=1 A_N=0 B=1 B_N=0"
    delay_ns: [[0.0767, 0.0939, 0.1342, 0.2377], [0.0851, 0.1023, 0.1426, 0.2461], [0.104, 0.1212, 0.1615, 0.265], [0.1565, 0.1738, 0.214, 0.3175]]
    transition_ns: [[0.0512, 0.0785, 0.1422, 0.306], [0.0532, 0.0805, 0.1442, 0.308], [0.0577, 0.085, 0.1487, 0.3125], [0.0702, 0.0975, 0.1612, 0.325]]
    energy_pj: [[0.032, 0.033, 0.034, 0.036], [0.032, 0.033, 0.034, 0.036], [0.033, 0.034, 0.035, 0.037], [0.035, 0.036, 0.037, 0.039]]
  - output: Y
    edge: rise
    related: CLK
    state: "A=1 A_N=0 B=1 B_N=0"
    delay_ns: [[0.0569, 0.0708, 0.1034, 0.1871], [0.0641, 0.078, 0.1106, 0.1943], [0.0803, 0.0943, 0.1268, 0.2105], [0.1253, 0.1392, 0.1718, 0.2555]]
    transition_ns: [[0.0429, 0.0655, 0.1184, 0.2543], [0.0445, 0.0672, 0.12, 0.2559], [0.0481, 0.0708, 0.1236, 0.2595], [0.0581, 0.0807, 0.1336, 0.2695]]
    energy_pj: [[0.021, 0.021, 0.022, 0.023], [0.021, 0.022, 0.022, 0.023], [0.022, 0.022, 0.023, 0.024], [0.023, 0.023, 0.024, 0.025]]
  - output: Y_N
    edge: fall
    related: CLK
    state: "A=1 A_N=0 B=0 B_N=1"
    delay_ns: [[0.0807, 0.0979, 0.1382, 0.2417], [0.0891, 0.1064, 0.1466, 0.2501], [0.108, 0.1253, 0.1655, 0.269], [0.1605, 0.1778, 0.218, 0.3215]]
    transition_ns: [[0.0552, 0.0825, 0.1462, 0.31], [0.0572, 0.0845, 0.1482, 0.312], [0.0617, 0.089, 0.1527, 0.3165], [0.0742, 0.1015, 0.1652, 0.329]]
    energy_pj: [[0.032, 0.033, 0.034, 0.036], [0.032, 0.033, 0.034, 0.036], [0.033, 0.034, 0.035, 0.037], [0.035, 0.036, 0.037, 0.039]]
  - output: Y_N
    edge: rise
    related: CLK
    state: "A=1 A_N=0 B=0 B_N=1"
    delay_ns: [[0.0609, 0.0748, 0.1074, 0.1911], [0.0681, 0.082, 0.1146, 0.1983], [0.0843, 0.0983, 0.1308, 0.2145], [0.1293, 0.1432, 0.1758, 0.2595]]
    transition_ns: [[0.0469, 0.0696, 0.1224, 0.2583], [0.0485, 0.0711, 0.124, 0.2599], [0.0521, 0.0747, 0.1276, 0.2635], [0.0621, 0.0847, 0.1376, 0.2735]]
    energy_pj: [[0.021, 0.021, 0.022, 0.023], [0.021, 0.022, 0.022, 0.023], [0.022, 0.022, 0.023, 0.024], [0.023, 0.023, 0.024, 0.025]]
constraints:
  - pin: A
    kind: setup
    edge: fall
    related: CLK
    state: "CLK_N=1"
    values_ns: [[-0.0123, 0.0087], [0.0217, 0.0367]]
  - pin: A
    kind: hold
    edge: rise
    related: CLK
    state: "CLK_N=1"
    values_ns: [[0.0712, 0.0655], [0.1021, 0.0954]]
  - pin: A_N
    kind: setup
    edge: fall
    related: CLK
    state: "CLK_N=1"
    values_ns: [[0.0041, 0.0251], [0.0381, 0.0531]]
  - pin: A_N
    kind: hold
    edge: rise
    related: CLK
    state: "CLK_N=1"
    values_ns: [[0.0712, 0.0655], [0.1021, 0.0954]]
  - pin: B
    kind: setup
    edge: fall
    related: CLK
    state: "CLK_N=1"
    values_ns: [[0.0087, 0.0297], [0.0427, 0.0577]]
  - pin: B
    kind: hold
    edge: rise
    related: CLK
    state: "CLK_N=1"
    values_ns: [[0.0712, 0.0655], [0.1021, 0.0954]]
  - pin: B_N
    kind: setup
    edge: fall
    related: CLK
    state: "CLK_N=1"
    values_ns: [[0.0052, 0.0262], [0.0392, 0.0542]]
  - pin: B_N
    kind: hold
    edge: rise
    related: CLK
    state: "CLK_N=1"
    values_ns: [[0.0712, 0.0655], [0.1021, 0.0954]]
runs: 312
seconds: 140.2
