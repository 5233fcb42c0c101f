* CML latch, 4 GHz divider
.subckt cml_latch_lp dp dn ckp ckn qp qn ibias vdd vss
* clock bias
* The clock pair has no tail device, so that the stack keeps its headroom at 1.14 V.
* Its gates are AC-coupled and take their DC level from the ibias diode.
XMB ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 50 uA unit, same length as the clock pair
XRBP ibias gp vss rppd w=0.5u l=19u ; 10 kohm, 0.4 ns with the coupling capacitor
XRBN ibias gn vss rppd w=0.5u l=19u ; matches XRBP
XCCP ckp gp cap_cmim w=5u l=5u ; 38 fF, passes 75 % of the clock to the gate
XCCN ckn gn cap_cmim w=5u l=5u ; matches XCCP

* clock pair, transparent while ckp is high
XCP track gp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 4 units, about 0.45 mA per latch with the clock applied
XCN hold gn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matches XCP

* tracking pair
XDP qn dp track vss sg13_lv_nmos w=4u l=0.13u ng=2 ; switches on 0.2 V of input
XDN qp dn track vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matches XDP

* regenerative pair
XHP qn qp hold vss sg13_lv_nmos w=4u l=0.13u ng=2 ; loop gain above 1 at the slow corner
XHN qp qn hold vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matches XHP

* loads
XRP vdd qp vss rppd w=1u l=6.7u ; 1.8 kohm, puts the free-running rate near 2 GHz
XRN vdd qn vss rppd w=1u l=6.7u ; matches XRP
.ends
