# ubdiff_phase_1 at typ from the typ characterisation run of ubdiff_phase_1, rounded to four places, for the static writer tests
kind: static
cell: ubdiff_phase_1
area_um2: 141.5232
ports: [CK, PRE, CLK, CLK_N, VDD, VSS]
inputs: [CK, PRE]
clock: CK
slews_ns: [0.02, 0.06, 0.15, 0.4]
loads_pf: [0.01, 0.03, 0.07, 0.15]
constraint_slews_ns: [0.02, 0.15]
capacitance_pf: {CK: 0.009568, PRE: 0.003037}
leakage_nw:
  - {when: "!CK & !PRE", value: 1.4465}
  - {when: "!CK & PRE", value: 1.4054}
  - {when: "CK & PRE", value: 1.3748}
cell_leakage_nw: 1.4465
arcs:
  - output: CLK
    edge: rise
    related: CK
    related_edge: rise
    type: combinational
    sense: positive_unate
    delay_ns: [[0.4026, 0.4261, 0.4654, 0.5365], [0.4184, 0.442, 0.4812, 0.5524], [0.4541, 0.4777, 0.5169, 0.5881], [0.5472, 0.5708, 0.61, 0.6811]]
    transition_ns: [[0.0285, 0.0375, 0.0567, 0.0989], [0.0285, 0.0374, 0.0567, 0.0989], [0.0285, 0.0374, 0.0567, 0.0989], [0.0285, 0.0374, 0.0567, 0.0989]]
    energy_pj: [[0.0952, 0.0962, 0.0976, 0.099], [0.0948, 0.0958, 0.0972, 0.0986], [0.0946, 0.0955, 0.097, 0.0984], [0.0952, 0.096, 0.0973, 0.0988]]
  - output: CLK
    edge: fall
    related: CK
    related_edge: fall
    type: combinational
    sense: positive_unate
    delay_ns: [[0.1906, 0.2001, 0.2157, 0.2429], [0.2072, 0.2167, 0.2323, 0.2595], [0.2404, 0.2499, 0.2655, 0.2927], [0.2965, 0.306, 0.3216, 0.3488]]
    transition_ns: [[0.025, 0.0329, 0.0485, 0.0807], [0.025, 0.0329, 0.0485, 0.0807], [0.025, 0.0329, 0.0485, 0.0807], [0.0251, 0.0329, 0.0485, 0.0807]]
    energy_pj: [[0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0]]
  - output: CLK_N
    edge: fall
    related: CK
    related_edge: rise
    type: combinational
    sense: negative_unate
    delay_ns: [[0.1919, 0.202, 0.2181, 0.2457], [0.2077, 0.2179, 0.234, 0.2616], [0.2434, 0.2536, 0.2697, 0.2973], [0.3361, 0.3464, 0.3626, 0.3902]]
    transition_ns: [[0.0269, 0.0345, 0.0496, 0.081], [0.027, 0.0345, 0.0496, 0.081], [0.0269, 0.0345, 0.0496, 0.081], [0.0281, 0.0355, 0.0503, 0.0814]]
    energy_pj: [[0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0]]
  - output: CLK_N
    edge: rise
    related: CK
    related_edge: fall
    type: combinational
    sense: negative_unate
    delay_ns: [[0.3895, 0.4128, 0.4522, 0.5239], [0.4061, 0.4294, 0.4688, 0.5405], [0.4391, 0.4624, 0.5018, 0.5735], [0.4946, 0.5173, 0.5563, 0.6277]]
    transition_ns: [[0.0273, 0.0362, 0.0554, 0.0977], [0.0274, 0.0362, 0.0555, 0.0977], [0.0273, 0.0362, 0.0555, 0.0977], [0.0274, 0.0362, 0.0555, 0.0977]]
    energy_pj: [[0.1016, 0.1027, 0.1041, 0.1053], [0.1014, 0.1025, 0.1039, 0.1051], [0.1011, 0.1022, 0.1036, 0.1048], [0.1009, 0.102, 0.1034, 0.1046]]
  - output: CLK
    edge: fall
    related: PRE
    related_edge: rise
    type: clear
    sense: negative_unate
    delay_ns: [[0.2806, 0.2902, 0.3058, 0.333], [0.2983, 0.3078, 0.3235, 0.3507], [0.3389, 0.3485, 0.3641, 0.3913], [0.4379, 0.4475, 0.4632, 0.4904]]
    transition_ns: [[0.025, 0.0329, 0.0485, 0.0807], [0.025, 0.0329, 0.0485, 0.0807], [0.025, 0.0329, 0.0485, 0.0807], [0.025, 0.0329, 0.0485, 0.0807]]
    energy_pj: [[0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0]]
  - output: CLK_N
    edge: rise
    related: PRE
    related_edge: rise
    type: preset
    sense: positive_unate
    delay_ns: [[0.4886, 0.512, 0.5514, 0.623], [0.5063, 0.5297, 0.5691, 0.6407], [0.547, 0.5703, 0.6097, 0.6813], [0.6459, 0.6693, 0.7087, 0.7803]]
    transition_ns: [[0.0275, 0.0363, 0.0555, 0.0978], [0.0275, 0.0363, 0.0556, 0.0978], [0.0275, 0.0363, 0.0555, 0.0978], [0.0275, 0.0363, 0.0555, 0.0978]]
    energy_pj: [[0.1031, 0.1041, 0.1055, 0.1067], [0.1029, 0.104, 0.1054, 0.1066], [0.1027, 0.1037, 0.1051, 0.1063], [0.1026, 0.1037, 0.1051, 0.1063]]
constraints:
  - pin: PRE
    kind: recovery
    edge: fall
    related: CK
    values_ns: [[0.157, 0.2027], [0.1875, 0.2332]]
  - pin: PRE
    kind: removal
    edge: fall
    related: CK
    values_ns: [[-0.1309, -0.1777], [-0.1719, -0.2188]]
input_energy_pj: {CK: {rise: -0.0052, fall: 0.0063}, PRE: {rise: 0.014, fall: 0.0162}}
runs: 123
seconds: 79.6
corner: typ
process: tt
vdd: 1.2
temp: 25
functions: {CLK: "CK & !IQ", CLK_N: "!CK | IQ"}
latch: {state: IQ, enable: "!CK", data: "0", preset: "PRE"}
