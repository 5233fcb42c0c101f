* charge pump
.subckt cp up upb dn dnb out en icp0 icp1 icp2 ibias vdd vss

* enable
Xien enb en vdd vss sg13g2_inv_1

* code to thermometer
Xt1 t1 icp0 icp1 icp2 vdd vss sg13g2_or3_1
Xt2 t2 icp1 icp2 vdd vss sg13g2_or2_1
Xt3 t3 icp1 icp0 icp2 vdd vss sg13g2_a21o_1
Xt5n t5n icp0 icp1 icp2 vdd vss sg13g2_o21ai_1
Xt5 t5 t5n vdd vss sg13g2_inv_1
Xt6 t6 icp1 icp2 vdd vss sg13g2_and2_1
Xt7 t7 icp0 icp1 icp2 vdd vss sg13g2_and3_1

* Input mirror with a diode-connected cascode
* Two units of the input run through XRin, so the mirror gates sit 0.25 V below the cascode gates and
* every leg copies the input at the same drain voltage. The cascode stays saturated at every corner.
XMinc ibias ibias ni vss sg13_lv_nmos w=14u l=1u ng=14 ; cascode, 14 units
XMin ni nb vss vss sg13_lv_nmos w=14u l=2u ng=14 ; 14 units of 3.125 uA
XRin ibias nb vss rppd w=1u l=154.5u ; 40 kohm, 0.25 V at 6.25 uA
XMinb nb nb vss vss sg13_lv_nmos w=2u l=2u ng=2 ; two units, sinks the XRin current

* Code legs in units of 3.125 uA. Im runs from 18 to 40 units and the pump carries 2 Im.
* code  0      1    2      3       4    5    6    7
* Icp   112.5  125  137.5  156.25  175  200  225  250 uA
XMlb nlb nb vss vss sg13_lv_nmos w=18u l=2u ng=18 ; 18 units, always on
XMlbc nlbc ibias nlb vss sg13_lv_nmos w=18u l=1u ng=18 ; cascode at the input's density
XMsb pa en nlbc vss sg13_lv_nmos w=4u l=0.13u ng=2 ; switch, well under the cascode's drop

XMl1 nl1 nb vss vss sg13_lv_nmos w=2u l=2u ng=2 ; 2 units
XMl1c nl1c ibias nl1 vss sg13_lv_nmos w=2u l=1u ng=2 ; cascode
XMs1a nl1s t1 nl1c vss sg13_lv_nmos w=1u l=0.13u ng=1 ; code switch
XMs1b pa en nl1s vss sg13_lv_nmos w=1u l=0.13u ng=1 ; enable switch

XMl2 nl2 nb vss vss sg13_lv_nmos w=2u l=2u ng=2 ; 2 units
XMl2c nl2c ibias nl2 vss sg13_lv_nmos w=2u l=1u ng=2 ; cascode
XMs2a nl2s t2 nl2c vss sg13_lv_nmos w=1u l=0.13u ng=1 ; code switch
XMs2b pa en nl2s vss sg13_lv_nmos w=1u l=0.13u ng=1 ; enable switch

XMl3 nl3 nb vss vss sg13_lv_nmos w=3u l=2u ng=3 ; 3 units
XMl3c nl3c ibias nl3 vss sg13_lv_nmos w=3u l=1u ng=3 ; cascode
XMs3a nl3s t3 nl3c vss sg13_lv_nmos w=1u l=0.13u ng=1 ; code switch
XMs3b pa en nl3s vss sg13_lv_nmos w=1u l=0.13u ng=1 ; enable switch

XMl4 nl4 nb vss vss sg13_lv_nmos w=3u l=2u ng=3 ; 3 units
XMl4c nl4c ibias nl4 vss sg13_lv_nmos w=3u l=1u ng=3 ; cascode
XMs4a nl4s icp2 nl4c vss sg13_lv_nmos w=1u l=0.13u ng=1 ; code switch, t4 is icp2
XMs4b pa en nl4s vss sg13_lv_nmos w=1u l=0.13u ng=1 ; enable switch

XMl5 nl5 nb vss vss sg13_lv_nmos w=4u l=2u ng=4 ; 4 units
XMl5c nl5c ibias nl5 vss sg13_lv_nmos w=4u l=1u ng=4 ; cascode
XMs5a nl5s t5 nl5c vss sg13_lv_nmos w=1u l=0.13u ng=1 ; code switch
XMs5b pa en nl5s vss sg13_lv_nmos w=1u l=0.13u ng=1 ; enable switch

XMl6 nl6 nb vss vss sg13_lv_nmos w=4u l=2u ng=4 ; 4 units
XMl6c nl6c ibias nl6 vss sg13_lv_nmos w=4u l=1u ng=4 ; cascode
XMs6a nl6s t6 nl6c vss sg13_lv_nmos w=1u l=0.13u ng=1 ; code switch
XMs6b pa en nl6s vss sg13_lv_nmos w=1u l=0.13u ng=1 ; enable switch

XMl7 nl7 nb vss vss sg13_lv_nmos w=4u l=2u ng=4 ; 4 units
XMl7c nl7c ibias nl7 vss sg13_lv_nmos w=4u l=1u ng=4 ; cascode
XMs7a nl7s t7 nl7c vss sg13_lv_nmos w=1u l=0.13u ng=1 ; code switch
XMs7b pa en nl7s vss sg13_lv_nmos w=1u l=0.13u ng=1 ; enable switch

* PMOS master, diode-connected cascode as at the input
* XMpm carries 8/9 of Im and XMpmb the other ninth through XRpm.
XMpmc pa pa pm1 vdd sg13_lv_pmos w=64u l=0.5u ng=16 ; cascode, twice the master's W/L
XMpm pm1 pb vdd vdd sg13_lv_pmos w=64u l=1u ng=16 ; 16 fingers, wide for headroom under the legs
XRpm pb pa vss rppd w=1u l=38.4u ; 10 kohm, 0.06 to 0.14 V over the codes
XMpmb pb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; two fingers, feeds XRpm
XMpn pn1 pb vdd vdd sg13_lv_pmos w=72u l=1u ng=18 ; Im into the NMOS master, 18 fingers
XMpnc vnc pa pn1 vdd sg13_lv_pmos w=72u l=0.5u ng=18 ; cascode, as XMpmc

* NMOS master, diode-connected cascode as at the input
* XMnm carries 8/9 of Im and XMnmb the other ninth through XRnm.
XMnmc vnc vnc nm1 vss sg13_lv_nmos w=80u l=1u ng=32 ; cascode, twice the master's W/L
XMnm nm1 vn vss vss sg13_lv_nmos w=40u l=1u ng=16 ; 16 fingers, 1 um for matching
XRnm vnc vn vss rppd w=1u l=77.1u ; 20 kohm, 0.12 to 0.28 V over the codes
XMnmb vn vn vss vss sg13_lv_nmos w=5u l=1u ng=2 ; two fingers, sinks the XRnm current
XMnpc vpc vn vss vss sg13_lv_nmos w=10u l=1u ng=4 ; Im/4 for the PMOS cascode bias
XMpcb vpc vpc vdd vdd sg13_lv_pmos w=3.75u l=0.5u ng=1 ; W/L/16 of the Im scale

* up source and steering
XMup nu1 vp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=16 ; 2 Im
XMupc nu2 vpc nu1 vdd sg13_lv_pmos w=120u l=0.2u ng=16 ; cascode, 1 um against DIBL
XMsuo out upb nu2 vdd sg13_lv_pmos w=12u l=0.13u ng=2 ; about 50 mV at 250 uA
XMsud dump up nu2 vdd sg13_lv_pmos w=12u l=0.13u ng=2 ; matches XMsuo

* down sink and steering
XMdn nd1 vn vss vss sg13_lv_nmos w=90u l=1u ng=36 ; 2 Im, 36 fingers against the master's 16
XMdnc nd2 vnc nd1 vss sg13_lv_nmos w=180u l=1u ng=72 ; cascode, as XMnmc
XMsdo out dn nd2 vss sg13_lv_nmos w=6u l=0.13u ng=2 ; about 50 mV at 250 uA
XMsdd dump dnb nd2 vss sg13_lv_nmos w=6u l=0.13u ng=2 ; matches XMsdo

* up gate diode at Im/2, trimmed by the matching amplifier
XMvpd vp vp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=4 ; as the replica source
XMvpc nv1 vnc nv2 vss sg13_lv_nmos w=45u l=1u ng=18 ; matches the replica cascode
XMvpn nv2 vn vss vss sg13_lv_nmos w=22.5u l=1u ng=9 ; Im/2 like the replica sink
XMvps vp vdd nv1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; matches the replica's switch

* replica at a quarter, switches held on
XMrp nr1 vp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=4 ; quarter of XMup
XMrpc nr2 vpc nr1 vdd sg13_lv_pmos w=30u l=0.2u ng=4 ; quarter of XMupc
XMrps nrep vss nr2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; quarter of XMsuo, held on
XMrns nrep vdd nr3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; quarter of XMsdo, held on
XMrnc nr3 vnc nr4 vss sg13_lv_nmos w=45u l=1u ng=18 ; quarter of XMdnc
XMrn nr4 vn vss vss sg13_lv_nmos w=22.5u l=1u ng=9 ; quarter of XMdn

* Matching amplifier: its output current trims the vp diode until the replica node sits at out.
* NMOS and PMOS pairs share the output so that it works from vlo to vhi.
* The replica node carries the dominant pole, because vp is a diode and stays fast.
* The amplifier sees out through a low-pass of about 0.8 us, so that the trim does not follow each pulse's
* step on vctrl. Following it, vp raised the up current for tens of ns after every rise of vctrl,
* and the pump then delivered up to 1.4 times Icp per ps of lag after a phase step at slow.
XRaf out outf vss rhigh w=0.5u l=1700u ; 5.5 Mohm, gate current only
XCaf outf vss cap_cmim w=8.2u l=8.2u ; 0.1 pF, pole near 200 kHz with the pair's gates, so that vctrl sees little more than a capacitor
XMat1 nat1 vn vss vss sg13_lv_nmos w=5u l=1u ng=2 ; Im/8 tail
XMa1 nad1 nrep nat1 vss sg13_lv_nmos w=4u l=0.5u ng=1 ; long pair for offset
XMa2 vp outf nat1 vss sg13_lv_nmos w=4u l=0.5u ng=1 ; matches XMa1
XMa3 nad1 nad1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; mirror load
XMa4 vp nad1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; matches XMa3
XMat2 nat2 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; Im/8 tail
XMa5 nad2 nrep nat2 vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; PMOS pair, twice the NMOS width for equal gm
XMa6 vp outf nat2 vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; matches XMa5
XMa7 nad2 nad2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; mirror load
XMa8 vp nad2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; matches XMa7
XCrep nrep vss cap_cmim w=36.5u l=36.5u ; 2 pF for about 15 MHz loop crossover

* Dump buffer: unity follower of out with the same two pairs.
XMbt1 nbt1 vn vss vss sg13_lv_nmos w=10u l=1u ng=4 ; Im/4 tail
XMb1 nbd1 out nbt1 vss sg13_lv_nmos w=8u l=0.5u ng=1 ; long pair for offset
XMb2 dump dump nbt1 vss sg13_lv_nmos w=8u l=0.5u ng=1 ; matches XMb1
XMb3 nbd1 nbd1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; mirror load
XMb4 dump nbd1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; matches XMb3
XMbt2 nbt2 pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; Im/4 tail
XMb5 nbd2 out nbt2 vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; PMOS pair, twice the NMOS width
XMb6 dump dump nbt2 vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; matches XMb5
XMb7 nbd2 nbd2 vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; mirror load
XMb8 dump nbd2 vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; matches XMb7
XCd dump vss cap_cmim w=25u l=25u ; holds dump through a pulse

* off state
XMoffm pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, off state only
XMoffp vp en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; pulls vp to vdd when off
XMoffc vpc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, off state only
XMoffn vn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum, off state only
XMoffk vnc enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum, off state only
.ends
