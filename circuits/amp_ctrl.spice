* tank amplitude control
.subckt amp_ctrl outp outn itail ibias en vdd vss

* bias mirror
XMB ibias ibias vss vss sg13_lv_nmos w=5u l=1u ng=1 ; 50 uA in, long for mirror accuracy
XMSD vpk ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 10 uA detector sink
XMSR vrep ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 10 uA replica sink
XMSA nsrc ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 10 uA amplifier tail
XMSL nlimg ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 10 uA for the current limit

* set point divider
* The set point is a fraction of vdd, so the regulated amplitude follows the supply (about 5 % at either end).
XRT vdd vtop vss rppd w=1u l=34.6u ; 9 kohm, 20 uA string
XRO vtop vb vss rppd w=1u l=61.2u ; 15.9 kohm, 0.32 V set point for 0.8 V differential peak
XRB vb vss vss rppd w=1u l=134.6u ; 35 kohm, vb near 0.58 vdd
XCT vtop vss cap_cmim w=26u l=26u ; 1 pF filter
XCB vb vss cap_cmim w=26u l=26u ; 1 pF filter

* peak detector, gates coupled to the tank and centred on vb
* The replica gate sits at vb plus the set point, so at balance the replica and the detector share one
* source voltage and their body effect cancels.
XCGP outp gp cap_cmim w=11.5u l=11.5u ; 200 fF, about 5 % loss against the gate
XCGN outn gn cap_cmim w=11.5u l=11.5u ; matches XCGP
XRGP vb gp vss rppd w=0.5u l=96u ; 50 kohm, 10 ns with XCGP
XRGN vb gn vss rppd w=0.5u l=96u ; matches XRGP
XMDP vdd gp vpk vss sg13_lv_nmos w=4u l=0.13u ng=2 ; conducts near its own peak only
XMDN vdd gn vpk vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matches XMDP
XCD vpk vss cap_cmim w=8.2u l=8.2u ; 0.1 pF, smooths the 2f ripple and still falls 0.1 V/ns

* replica at the set point
XMRP vdd vtop vrep vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ; the density at which the balance does not move with temperature

* amplifier, detector on the diode side so that a larger swing raises vc
XMIA na vpk nsrc vss sg13_lv_nmos w=4u l=1u ng=2 ; long pair against offset and flicker
XMIB vc vrep nsrc vss sg13_lv_nmos w=4u l=1u ng=2 ; matches XMIA
XMLA na na vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; mirror load
XMLB vc na vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; matches XMLA

* dominant pole
XCC vdd vc cap_cmim w=36.5u l=36.5u ; 2 pF

* tail reference with a current limit
* The limit keeps the tail near 10 mA while vc sits at its lower rail, before the tank swings after enable.
XMPD nlimg nlimg vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; 10 uA limit reference
XMLIM nlim nlimg vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 ; 15 units, 150 uA at most
XMO itail vc nlim vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; about 60 uA into the core's tail diode at typical

* enable
XMOFF vc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; holds the tail off while en is low
.ends
