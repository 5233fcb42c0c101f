* static divide-by-four
.subckt div4_static clk out rst_n vdd vss
* Johnson pair, out rises on the second clk edge after rst_n
X1 q1 q1n clk q2n rst_n vdd vss sg13g2_dfrbp_1 ; kit cell, 1x drive is ample at 1 GHz
X2 out q2n clk q1 rst_n vdd vss sg13g2_dfrbp_1 ; kit cell, drives fb and the detector
.ends
