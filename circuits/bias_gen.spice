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
XMdiv nd4 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; 0.1 % of the leg

* reference resistor and master
XRref vfb vss vss rppd w=1u l=23u ; filter unit width, 6.0 kohm for 50 uA at vdd/4
XMref vfb pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as every output

* OTA, PMOS pair for the 0.3 V input
XMtail ntail pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ; 12.5 uA tail
XMina na vfb ntail vdd sg13_lv_pmos w=4u l=1u ng=1 ; vfb on the diode side for a non-inverting output
XMinb pg vref ntail vdd sg13_lv_pmos w=4u l=1u ng=1 ; matches XMina
XMla na na vss vss sg13_lv_nmos w=2u l=2u ng=1 ; long load for offset
XMlb pg na vss vss sg13_lv_nmos w=2u l=2u ng=1 ; matches XMla
XCc vdd pg cap_cmim w=20u l=20u ; dominant pole, 0.6 pF

* start-up
XMsense nsense pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ; 12.5 uA when running
XMpull nsense vdd vss vss sg13_lv_nmos w=0.3u l=10u ng=1 ; about 1 uA pull-down
XMkick nkick nsense vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ; feeds the OTA tail while pg is dead
XMkicken ntail enb nkick vdd sg13_lv_pmos w=0.5u l=1u ng=1 ; small, off once en is high

* outputs, 50 uA each
XMvco ivco pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMvbuf ivbuf pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMq1 iq1 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMq2 iq2 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMqd1 iqd1 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMqd2 iqd2 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMd1 id1 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMd2 id2 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMdm1 idm1 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMdm2 idm2 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMl0 il0 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMl1 il1 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMl2 il2 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMl3 il3 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMl4 il4 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMl5 il5 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMl6 il6 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMl7 il7 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMc2c ic2c pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMcp icp pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
XMcmp icmp pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as XMref, 50 uA
.ends
