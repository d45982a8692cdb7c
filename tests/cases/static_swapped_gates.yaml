# ubdiff_phase_1 with CLK and CLK_N exchanged in the gates only
cell: ubdiff_phase_1
template: static
description: non-overlapping CLK and CLK_N from CK with an input window; PRE forces precharge
inputs: [CK, PRE]
outputs:
  CLK: "CK & !IQ"
  CLK_N: "!CK | IQ"
latch: {state: IQ, net: held, enable: "!CK", data: PRE, preset: PRE}
sizes: {n: 0.5, p: 1.0}
gates:
  # PRE asserts at once and releases only while CK is low
  - {name: hold, type: aoi21, inputs: [CK, held, PRE], output: run}
  - {name: state, type: inv, inputs: [run], output: held}
  - {name: enable, type: nand2, inputs: [CK, run], output: stop}

  # CLK rises only once CLK_N is low, which sets the input window
  - {name: clk_gate, type: nor2, inputs: [stop, CLK], output: clk_on, half: upper}
  - {name: clk_pre, type: inv, inputs: [clk_on], output: clk_b, n: 2.0, p: 3.0}
  - {name: clk_drive, type: inv, inputs: [clk_b], output: CLK_N, n: 5.0, p: 8.0}

  # CLK_N rises only once CLK is low
  - {name: clkn_gate, type: aoi21, inputs: [CK, run, CLK_N], output: clkn_on, half: upper}
  - {name: clkn_pre, type: inv, inputs: [clkn_on], output: clkn_b, n: 2.0, p: 3.0, half: upper}
  - {name: clkn_drive, type: inv, inputs: [clkn_b], output: CLK, n: 5.0, p: 8.0, half: upper}
