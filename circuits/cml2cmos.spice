* CML to CMOS converter
.subckt cml2cmos inp inn out ibias vdd vss
* bias mirror
XMB ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; 50 uA unit at about 0.15 V overdrive
XMT tail ibias vss vss sg13_lv_nmos w=12u l=0.5u ng=6 ; 6 units, 0.3 mA

* input pair into a mirror load
XIP nd inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 ; switches 0.3 mA on 0.35 V
XIN na inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matches XIP
XLD nd nd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; 0.15 mA at about 0.65 V gate drive
XLA na nd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; matches XLD

* rail-to-rail stages
XP1 nb na vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; trip point near the amplifier's mid swing
XN1 nb na vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the PMOS width
XP2 out nb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; drives the TSPC clock at 2 GHz
XN2 out nb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; half the PMOS width
.ends
