* bias generator
.subckt bias_gen en ivco ivbuf iq1 iq2 iqd1 iqd2 id1 id2 idm1 idm2 il0 il1 il2 il3 il4 il5 il6 il7 ic2c icp icmp vdd vss

* enable
Xinv enb en vdd vss sg13g2_inv_1
XMoff pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; parks the mirror gate at vdd when off

* divider, vref = vdd/4
XRd1 vdd nd1 vss rppd w=1u l=115u ; four equal 30 kohm legs, 10 uA
XRd2 nd1 nd2 vss rppd w=1u l=115u ; matches XRd1
XRd3 nd2 vref vss rppd w=1u l=115u ; matches XRd1
XRd4 vref nd4 vss rppd w=1u l=115u ; matches XRd1
XMdiv nd4 en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; about 0.1 % of the leg

* reference resistor and master
XRref vfb vss vss rppd w=1u l=21.85u ; filter unit width, 5.72 kohm for 52.5 uA at vdd/4, which centres Icp*R over the corners
XMref nref pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; 0.2 V overdrive, same as every output
XMrefc vfb vpcas nref vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; same cascode as every output

* Cascode bias: a quarter-size diode and 0.2 V across XRcb put every mirror drain at the same voltage.
XMcbp ncbp pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ; 12.5 uA
XMcbn ncbp ncbp vss vss sg13_lv_nmos w=2u l=2u ng=1 ; 12.5 uA diode
XMcbm vpcas ncbp vss vss sg13_lv_nmos w=2u l=2u ng=1 ; matches XMcbn
XMcbd ncbd ncbd vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ; at the mirror current density
XRcb ncbd vpcas vss rppd w=1u l=61.6u ; 16 kohm, 0.2 V at 12.5 uA

* OTA, PMOS pair for the 0.3 V input
XMtail ntail pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ; 12.5 uA tail
XMina na vfb ntail vdd sg13_lv_pmos w=16u l=4u ng=4 ; vfb on the diode side for a non-inverting output, large for offset
XMinb pg vref ntail vdd sg13_lv_pmos w=16u l=4u ng=4 ; matches XMina
XRla na nla vss rppd w=1u l=123.5u ; 32 kohm, 0.2 V at 6.25 uA biases the load cascodes
XMlac nla na nlx vss sg13_lv_nmos w=4u l=1u ng=1 ; cascode, holds both loads at one drain voltage
XMla nlx nla vss vss sg13_lv_nmos w=4u l=8u ng=1 ; long load for offset
XMlbc pg na nly vss sg13_lv_nmos w=4u l=1u ng=1 ; matches XMlac
XMlb nly nla vss vss sg13_lv_nmos w=4u l=8u ng=1 ; matches XMla
XCc vdd pg cap_cmim w=20u l=20u ; dominant pole, 0.6 pF

* start-up
XMsense nsense pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ; 12.5 uA when running
XMpull nsense vdd vss vss sg13_lv_nmos w=0.3u l=10u ng=1 ; about 1 uA pull-down
XMkick nkick nsense vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ; feeds the OTA tail while pg is dead
XMkicken ntail enb nkick vdd sg13_lv_pmos w=0.5u l=1u ng=1 ; small, passes the kick only while en is high

* cascoded outputs, 52.5 uA each
XMvco svco pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; same as XMref
XMvcoc ivco vpcas svco vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; cascode, as XMrefc
XMvbuf svbuf pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMvbufc ivbuf vpcas svbuf vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
XMq1 sq1 pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMq1c iq1 vpcas sq1 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
XMq2 sq2 pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMq2c iq2 vpcas sq2 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
XMqd1 sqd1 pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMqd1c iqd1 vpcas sqd1 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
XMqd2 sqd2 pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMqd2c iqd2 vpcas sqd2 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
XMd1 sd1 pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMd1c id1 vpcas sd1 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
XMd2 sd2 pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMd2c id2 vpcas sd2 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
XMdm1 sdm1 pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMdm1c idm1 vpcas sdm1 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
XMdm2 sdm2 pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMdm2c idm2 vpcas sdm2 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
XMl0 sl0 pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMl0c il0 vpcas sl0 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
XMl1 sl1 pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMl1c il1 vpcas sl1 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
XMl2 sl2 pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMl2c il2 vpcas sl2 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
XMl3 sl3 pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMl3c il3 vpcas sl3 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
XMl4 sl4 pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMl4c il4 vpcas sl4 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
XMl5 sl5 pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMl5c il5 vpcas sl5 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
XMl6 sl6 pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMl6c il6 vpcas sl6 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
XMl7 sl7 pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMl7c il7 vpcas sl7 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
XMc2c sc2c pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMc2cc ic2c vpcas sc2c vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
XMcp scp pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMcpc icp vpcas scp vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
XMcmp scmp pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; as XMvco
XMcmpc icmp vpcas scmp vdd sg13_lv_pmos w=32u l=0.5u ng=8 ; as XMvcoc
.ends
