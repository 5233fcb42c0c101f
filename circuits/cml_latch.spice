* CML latch, 8 GHz divider
.subckt cml_latch dp dn ckp ckn qp qn ibias vdd vss
* clock bias
* The clock pair has no tail device, so that the stack keeps its headroom at 1.14 V.
* Its gates are AC-coupled and take their DC level from the ibias diode.
XMB ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 50 uA unit, same length as the clock pair
XRBP ibias gp vss rppd w=0.5u l=19u ; 10 kohm, 2 ns with the coupling capacitor
XRBN ibias gn vss rppd w=0.5u l=19u ; matches XRBP
XCCP ckp gp cap_cmim w=12u l=12u ; 216 fF, passes 70 % of the clock to the gate
XCCN ckn gn cap_cmim w=12u l=12u ; matches XCCP

* clock pair, transparent while ckp is high
XCP track gp vss vss sg13_lv_nmos w=48u l=0.13u ng=24 ; 48 units, about 4 mA per latch with the clock applied
XCN hold gn vss vss sg13_lv_nmos w=48u l=0.13u ng=24 ; matches XCP

* tracking pair
XDP qn dp track vss sg13_lv_nmos w=32u l=0.13u ng=16 ; wide for offset, switches on the 0.25 V slow-corner swing
XDN qp dn track vss sg13_lv_nmos w=32u l=0.13u ng=16 ; matches XDP

* regenerative pair
XHP qn qp hold vss sg13_lv_nmos w=32u l=0.13u ng=16 ; loop gain above 1 at the slow corner
XHN qp qn hold vss sg13_lv_nmos w=32u l=0.13u ng=16 ; matches XHP

* loads
XRP vdd qp vss rppd w=8u l=4u ; 140 ohm, wide for 0.28 % matching
XRN vdd qn vss rppd w=8u l=4u ; matches XRP
.ends
