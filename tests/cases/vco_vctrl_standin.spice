* oscillator bench cells as resistors, with 1 Mohm from vdd and to ground on vctrl
.subckt bias_gen en ivco ivbuf iq1 iq2 iqd1 iqd2 id1 id2 idm1 idm2 il0 il1 il2 il3 il4 il5 il6 il7 ic2c icp icmp vdd vss
I1 vdd ivco 40u
I2 vdd ivbuf 50u
I3 vdd iq1 60u
I4 vdd iq2 70u
.ends
.subckt amp_ctrl outp outn itail ivco en vdd vss
R1 ivco vss 10k
R2 itail vss 1k
R3 vdd vpk 10k
R4 vpk vss 10k
R5 vdd vrep 10k
R6 vrep vss 10k
C1 vc vss 1p
R7 vc vss 1g
.ends
.subckt vco_core outp outn vctrl b0 b1 b2 itail vdd vss
R1 outp vss 10k
R2 outn vss 10k
R3 vdd vctrl 1meg
R4 vctrl vss 1meg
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
