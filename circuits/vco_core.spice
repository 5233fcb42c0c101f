* LC oscillator core
.subckt vco_core outp outn vctrl b0 b1 b2 itail vdd vss

* tail mirror with a low-pass between its diode and its gate
* The tank turns tail gate voltage into frequency (about -1200 MHz/V at fast), so the gate sees
* amp_ctrl and the diode only through a pole near 5 kHz, and the tail's own flicker sits low by its area.
XMD itail itail vss vss sg13_lv_nmos w=4u l=0.52u ng=2 ; diode for the amp_ctrl current, one tail unit
XRTG itail tailg vss rhigh w=0.5u l=410u ; 1.33 Mohm, with XCTG and XMT's gate a pole of 5.2 kHz typ, 4.8 slow, 6.6 fast, 9.6 at fast and 125 C
XCTG1 tailg vss cap_cmim w=69.28u l=69.28u ; 7.2 pF, a third of the 21.6 pF filter, the kit's cmim stops at 8 pF
XCTG2 tailg vss cap_cmim w=69.28u l=69.28u ; as XCTG1
XCTG3 tailg vss cap_cmim w=69.28u l=69.28u ; as XCTG1
XMT tail tailg vss vss sg13_lv_nmos w=280u l=0.52u ng=14 ; 70 units in 20 um fingers, 1.4 nV/rtHz at its gate at 1 MHz typ
XCT tail vss cap_cmim w=36.5u l=36.5u ; 2 pF, shorts the tail at 2f

* cross-coupled pair
XM1 outp outn tail vss sg13_lv_nmos w=56u l=0.13u ng=28 ; lowest phase-noise estimate of 40 to 64 um in make pair-sweep at slow, starts band 0 at vlo there
XM2 outn outp tail vss sg13_lv_nmos w=56u l=0.13u ng=28 ; matches XM1

* fixed tank capacitance
* Most of it is MOS gate in inversion, whose oxide moves against the cmim at the process corners.
* The split between the two puts the band centres at slow and fast close together.
XCFP vss outp vss vss sg13_lv_nmos w=36u l=0.25u ng=18 ; with XCF puts band 7 near 8.3 GHz at vmid on the extracted core
XCFN vss outn vss vss sg13_lv_nmos w=36u l=0.25u ng=18 ; matches XCFP
XCF outp outn cap_cmim w=5.55u l=5.55u ; 47 fF, trims the band centre on the extracted core

* varactor, gates coupled to the tank
XCVP outp vgp cap_cmim w=26.8u l=26.8u ; 1.1 pF, keeps most of the tank swing on the varactor gate
XCVN outn vgn cap_cmim w=26.8u l=26.8u ; matches XCVP
XRVP vgb vgp vss rppd w=1u l=7.5u ; 2 kohm, low for noise yet about 10x the coil's parallel loss
XRVN vgb vgn vss rppd w=1u l=7.5u ; matches XRVP
XMVP vctrl vgp vctrl vss sg13_lv_nmos w=96u l=0.25u ng=48 rfmode=1 ; 720 MHz/V or more from vmid to either window end on band 0
XMVN vctrl vgn vctrl vss sg13_lv_nmos w=96u l=0.25u ng=48 rfmode=1 ; matches XMVP

* threshold replica for the varactor gate bias
XRRS vdd vgr vss rppd w=1u l=18u ; 4.7 kohm, about 55 uA into the replica
XMR vgr vgr vrs vss sg13_lv_nmos w=48u l=0.25u ng=24 rfmode=1 ; one varactor at the same bulk bias
XRRT vdd vrs vss rppd w=1u l=8.7u ; 2.3 kohm, vrs near 0.52 vdd with XRRB
XRRB vrs vss vss rppd w=1u l=8.3u ; 2.2 kohm, centres the varactor's steep part on vmid, 1.1 kohm source impedance
XRRF vgr vgb vss rhigh w=0.5u l=112u ; 330 kohm (216 to 528 over corners and temperature), drops under 2 mV of the varactors' 5 nA gate current
XCRG vss vgb vss vss sg13_hv_nmos w=1200u l=4u ng=40 ; 20 pF of thick oxide without gate current, pole 15 to 34 kHz with XRRF, short channel for little noise of its own
XCRH vgb vss cap_cmim w=25.8u l=25.8u ; 1 pF, holds vgb against the 2f ripple
XCRS vrs vss cap_cmim w=26u l=26u ; 1 pF, same for vrs

* band bank, a set bit removes its capacitor, so code 0 is the lowest band
XIN0 nb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static switch gate drive
XIN0N nb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static switch gate drive
XIN1 nb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static switch gate drive
XIN1N nb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static switch gate drive
XIN2 nb2 b2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; static switch gate drive
XIN2N nb2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; static switch gate drive

XC0P outp n0p cap_cmim w=4.66u l=4.66u ; 33 fF unit, steps under 140 MHz near 8 GHz at slow, wide enough that the top band centres above 8.25 GHz
XC0N outn n0n cap_cmim w=4.66u l=4.66u ; matches XC0P
XS0 n0p nb0 n0n vss sg13_lv_nmos w=32u l=0.13u ng=16 ; about 18 ohm, low loss for start-up in band 0
XR0P n0p b0 vss rppd w=0.5u l=20u ; 10 kohm, reverse-biases the off switch, 20x the cap reactance
XR0N n0n b0 vss rppd w=0.5u l=20u ; matches XR0P

XC1P outp n1p cap_cmim w=6.59u l=6.59u ; 2 units
XC1N outn n1n cap_cmim w=6.59u l=6.59u ; matches XC1P
XS1 n1p nb1 n1n vss sg13_lv_nmos w=64u l=0.13u ng=32 ; 2 units, same Q
XR1P n1p b1 vss rppd w=0.5u l=20u ; as XR0P
XR1N n1n b1 vss rppd w=0.5u l=20u ; as XR0P

XC2P outp n2p cap_cmim w=9.31u l=9.31u ; 4 units
XC2N outn n2n cap_cmim w=9.31u l=9.31u ; matches XC2P
XS2 n2p nb2 n2n vss sg13_lv_nmos w=128u l=0.13u ng=64 ; 4 units, same Q
XR2P n2p b2 vss rppd w=0.5u l=20u ; as XR0P
XR2N n2n b2 vss rppd w=0.5u l=20u ; as XR0P
.ends
