* feedback divider, 4 GHz in, 250 MHz out
.subckt fb_divider ckp ckn dckp dckn fb ib1 ib2 ibd1 ibd2 ic2c rst_n vdd vss
* divide by two, CML
XD2 ckp ckn dckp dckn d2p d2n ib1 ib2 ibd1 ibd2 vdd vss div2_cml

* wire estimates, to the converter
RWP d2p d2pw 10 ; wire estimate, 60 um
RWN d2n d2nw 10 ; wire estimate, 60 um
CWP d2pw vss 12f ; wire estimate, 60 um
CWN d2nw vss 12f ; wire estimate, 60 um

* to CMOS, then divide by two and by four
XC d2pw d2nw c2c ic2c vdd vss cml2cmos
XT c2c t2 vdd vss tspc_div2
XF t2 fb rst_n vdd vss div4_static
.ends
