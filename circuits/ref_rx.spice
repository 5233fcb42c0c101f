* reference receiver
.subckt ref_rx in out vdd vss
X1 n1 in vdd vss sg13g2_inv_1 ; small input load on the 50 ohm line
X2 out n1 vdd vss sg13g2_inv_4 ; drives the detector clock and the divider
.ends
