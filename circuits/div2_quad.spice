* quadrature divide-by-two
.subckt div2_quad ckp ckn ip in qp qn ib1 ib2 vdd vss
* latch ring, I changes after ckp rises and Q after ckn rises
XI qbn qbp ckpw cknw ipw inw ib1 vdd vss cml_latch
XQ ipw inw cknw ckpw qbp qbn ib2 vdd vss cml_latch

* wire estimates, clock spine to both latches
RCKP ckp ckpw 10 ; wire estimate, 60 um
RCKN ckn cknw 10 ; wire estimate, 60 um
CCKP ckpw vss 12f ; wire estimate, 60 um
CCKN cknw vss 12f ; wire estimate, 60 um

* wire estimates, ring and outputs
RIP ipw ip 5 ; wire estimate, 30 um
RIN inw in 5 ; wire estimate, 30 um
RQP qbp qp 5 ; wire estimate, 30 um
RQN qbn qn 5 ; wire estimate, 30 um
CIP ipw vss 6f ; wire estimate, 30 um
CIN inw vss 6f ; wire estimate, 30 um
CQP qbp vss 6f ; wire estimate, 30 um
CQN qbn vss 6f ; wire estimate, 30 um
.ends
