* charge pump
.subckt cp up upb dn dnb out en icp0 icp1 ibias vdd vss

* enable
Xien enb en vdd vss sg13g2_inv_1

* input diode
XMin ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 ; 50 uA, 12.5 uA per micron of leg

* Code legs set the master current Im and the pump runs at 2 Im.
* icp1 icp0  Icp
*  0    0    100 uA
*  0    1    175 uA
*  1    0    275 uA
*  1    1    350 uA
XMlb nlb ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 ; 50 uA base
XMsb pm en nlb vss sg13_lv_nmos w=2u l=0.13u ng=1 ; minimum switch, carries at most 50 uA
XMl0 nl0 ibias vss vss sg13_lv_nmos w=3u l=1u ng=2 ; 37.5 uA
XMs0a nl0a icp0 nl0 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; minimum switch
XMs0b pm en nl0a vss sg13_lv_nmos w=2u l=0.13u ng=1 ; minimum switch
XMl1 nl1 ibias vss vss sg13_lv_nmos w=7u l=1u ng=2 ; 87.5 uA
XMs1a nl1a icp1 nl1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; minimum switch
XMs1b pm en nl1a vss sg13_lv_nmos w=2u l=0.13u ng=1 ; minimum switch

* PMOS master and its copies
XMpm pm pm vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; Im, up to 175 uA
XMpn vn pm vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; Im into the NMOS master
XMpc vnc pm vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; Im/4 for the NMOS cascode bias

* NMOS master, wide-swing cascode
XMnm nm1 vn vss vss sg13_lv_nmos w=20u l=0.5u ng=4 ; Im at about 0.1 V overdrive
XMnmc vn vnc nm1 vss sg13_lv_nmos w=20u l=0.2u ng=4 ; cascode, short for headroom
XMncb vnc vnc vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ; W/L/16 at Im/4 sets two overdrives
XMnpc vpc vn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; Im/4 for the PMOS cascode bias
XMpcb vpc vpc vdd vdd sg13_lv_pmos w=3.75u l=0.5u ng=1 ; W/L/16 of the Im scale

* up source and steering
XMup nu1 vp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=16 ; 2 Im
XMupc nu2 vpc nu1 vdd sg13_lv_pmos w=120u l=0.2u ng=16 ; cascode, short for headroom
XMsuo out upb nu2 vdd sg13_lv_pmos w=12u l=0.13u ng=2 ; about 50 mV at 350 uA
XMsud dump up nu2 vdd sg13_lv_pmos w=12u l=0.13u ng=2 ; matches XMsuo

* down sink and steering
XMdn nd1 vn vss vss sg13_lv_nmos w=40u l=0.5u ng=8 ; 2 Im
XMdnc nd2 vnc nd1 vss sg13_lv_nmos w=40u l=0.2u ng=8 ; cascode, short for headroom
XMsdo out dn nd2 vss sg13_lv_nmos w=6u l=0.13u ng=2 ; about 50 mV at 350 uA
XMsdd dump dnb nd2 vss sg13_lv_nmos w=6u l=0.13u ng=2 ; matches XMsdo

* up gate diode at Im/2, trimmed by the matching amplifier
XMvpd vp vp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=4 ; as the replica source
XMvpc nv1 vnc nv2 vss sg13_lv_nmos w=10u l=0.2u ng=2 ; matches the replica cascode
XMvpn nv2 vn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ; Im/2 like the replica sink
XMvps vp vdd nv1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; matches the replica's switch

* replica at a quarter, switches held on
XMrp nr1 vp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=4 ; quarter of XMup
XMrpc nr2 vpc nr1 vdd sg13_lv_pmos w=30u l=0.2u ng=4 ; quarter of XMupc
XMrps nrep vss nr2 vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; half of XMsuo, held on
XMrns nrep vdd nr3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; matches XMvps, held on
XMrnc nr3 vnc nr4 vss sg13_lv_nmos w=10u l=0.2u ng=2 ; quarter of XMdnc
XMrn nr4 vn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ; quarter of XMdn

* Matching amplifier: its output current trims the vp diode until the replica node sits at out.
* NMOS and PMOS pairs share the output so that it works from vlo to vhi.
* The replica node carries the dominant pole, because vp is a diode and stays fast.
XMat1 nat1 vn vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ; Im/8 tail
XMa1 nad1 nrep nat1 vss sg13_lv_nmos w=4u l=0.5u ng=1 ; long pair for offset
XMa2 vp out nat1 vss sg13_lv_nmos w=4u l=0.5u ng=1 ; matches XMa1
XMa3 nad1 nad1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; mirror load
XMa4 vp nad1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; matches XMa3
XMat2 nat2 pm vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; Im/8 tail
XMa5 nad2 nrep nat2 vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; PMOS pair, twice the NMOS width for equal gm
XMa6 vp out nat2 vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; matches XMa5
XMa7 nad2 nad2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; mirror load
XMa8 vp nad2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; matches XMa7
XCrep nrep vss cap_cmim w=36.5u l=36.5u ; 2 pF for about 15 MHz loop crossover

* Dump buffer: unity follower of out with the same two pairs.
XMbt1 nbt1 vn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; Im/4 tail
XMb1 nbd1 out nbt1 vss sg13_lv_nmos w=8u l=0.5u ng=1 ; long pair for offset
XMb2 dump dump nbt1 vss sg13_lv_nmos w=8u l=0.5u ng=1 ; matches XMb1
XMb3 nbd1 nbd1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; mirror load
XMb4 dump nbd1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; matches XMb3
XMbt2 nbt2 pm vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; Im/4 tail
XMb5 nbd2 out nbt2 vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; PMOS pair, twice the NMOS width
XMb6 dump dump nbt2 vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; matches XMb5
XMb7 nbd2 nbd2 vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; mirror load
XMb8 dump nbd2 vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; matches XMb7
XCd dump vss cap_cmim w=25u l=25u ; holds dump through a pulse

* off state
XMoffp vp en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; pulls vp to vdd when off
XMoffc vpc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, off state only
XMoffn vn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum, off state only
XMoffk vnc enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum, off state only
.ends
