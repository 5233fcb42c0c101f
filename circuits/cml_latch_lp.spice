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

* Two latches in a ring run free when the pairs' gain at rest is above one, so that the ring starts
* from rest on a small clock at every corner, hot at 1.14 V with bcs loads included.

* tracking pair
XDP qn dp track vss sg13_lv_nmos w=8u l=0.13u ng=4 ; wide for gm per current, the ring's gain at rest above one
XDN qp dn track vss sg13_lv_nmos w=8u l=0.13u ng=4 ; matches XDP

* regenerative pair
XHP qn qp hold vss sg13_lv_nmos w=8u l=0.13u ng=4 ; same width as the tracking pair, loop gain above 1 at rest
XHN qp qn hold vss sg13_lv_nmos w=8u l=0.13u ng=4 ; matches XHP

* loads
XRP vdd qp vss rppd w=1u l=8.7u ; 2.3 kohm, free-running rate 1.8 to 2.3 GHz over the corners
XRN vdd qn vss rppd w=1u l=8.7u ; matches XRP
.ends
