* ubdiff_xor2_1 and ubdiff_and2_1 with hand-placed wiring on A and B
* The first body opens with a device line, as the extracted netlists do, and the second with a capacitor
* ubdiff_xor2_1: C(A) = 0.7 + 0.2 + 0.1 = 1.00 fF and C(B) = 0.85 + 0.2 = 1.05 fF, 5 %
* ubdiff_and2_1: C(A) = 1.02 fF and C(B) = 1.00 fF, 2 %
.subckt ubdiff_xor2_1 A A_N B B_N CLK CLK_N BIAS Y Y_N VDD VSS
X0 VSS CLK_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 sa VSS 0.7f
Cw1 sb VSS 0.85f
Cw2 sa sb 0.2f
Cw3 Y sa 0.1f
.ends ubdiff_xor2_1
.subckt ubdiff_and2_1 A A_N B B_N CLK CLK_N BIAS Y Y_N VDD VSS
Cw0 sa VSS 1.02f
Cw1 sb VSS 1.0f
.ends ubdiff_and2_1
