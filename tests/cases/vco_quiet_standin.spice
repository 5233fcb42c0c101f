* oscillator bench cells as resistors; the core's gate bias node is vdd/2 through 50 kohm
.subckt amp_ctrl outp outn itail ivco en vdd vss
R1 ivco vss 10k
R2 itail vss 1k
.ends
.subckt vco_core outp outn vctrl b0 b1 b2 itail vdd vss
R1 outp vss 10k
R2 outn vss 10k
R3 vdd vgb 100k
R4 vgb vss 100k
.ends
.subckt coil outp outn vdd vss
R1 outp vdd 100
R2 outn vdd 100
.ends
.subckt vco_buffer outp outn bufp bufn ivbuf vdd vss
R1 ivbuf vss 10k
R2 bufp vdd 1k
R3 bufn vdd 1k
.ends
.subckt cml_latch dp dn ckp ckn qp qn ib vdd vss
R1 ib vss 10k
R2 qp vdd 1k
R3 qn vdd 1k
.ends
