* divider bench, front of the feedback chain
* The mismatch samples measure quadrature only, so they keep the stages of fb_divider that load the
* 4 GHz bus and leave out the 250 MHz dividers after the converter, which cost a fifth of the run.
* Keep these lines the same as the front of circuits/fb_divider.spice.

.subckt fb_front ckp ckn dckp dckn ib1 ib2 ibd1 ibd2 ic2c vdd vss
XD2 ckp ckn dckp dckn d2p d2n ib1 ib2 ibd1 ibd2 vdd vss div2_cml

RWP d2p d2pw 10 ; wire estimate, 60 um
RWN d2n d2nw 10 ; wire estimate, 60 um
CWP d2pw vss 12f ; wire estimate, 60 um
CWN d2nw vss 12f ; wire estimate, 60 um

XC d2pw d2nw c2c ic2c vdd vss cml2cmos
.ends

* feedback divider front, I clocks it and Q its dummy
Xfb ipl inl qpl qnl id1 id2 idm1 idm2 ic2c vdd_div 0 fb_front
