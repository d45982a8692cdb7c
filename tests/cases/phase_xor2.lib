/* two cells with clock pins, in the layout of ubdiff's Liberty views */
library (phase_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (ubdiff_xor2_1) {
    area : 90.72;
    pin (CLK_N) {
      direction : input;
      capacitance : 0.0038;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0047;
    }
    pin (Y) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.015;
    }
  }
  cell (ubdiff_and2_1) {
    pin (CLK) { direction : input; clock : true; capacitance : 0.0091; }
    pin (CLK_N) { direction : input; capacitance : 0.0082; }
  }
}
