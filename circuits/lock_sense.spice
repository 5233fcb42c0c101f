* wide pulse catcher
.subckt lock_sense up dn clear wide vdd vss

* either pulse
Xany nany up dn vdd vss sg13g2_nor2_1
Xanyb any nany vdd vss sg13g2_inv_1

* Sample 24 inverter delays after the pulse starts. In lock up and dn are both high for the
* detector's reset width, so the flip-flop's D falls that long after the pulse starts. The sampling
* edge comes later than that by the flip-flop's falling-D setup and at least 100 ps more at every
* corner on the kit cells' extracted layouts, and a phase error of a tenth of the reference period
* still sets wide.
Xd1 nd1 any vdd vss sg13g2_inv_1
Xd2 nd2 nd1 vdd vss sg13g2_inv_1
Xd3 nd3 nd2 vdd vss sg13g2_inv_1
Xd4 nd4 nd3 vdd vss sg13g2_inv_1
Xd5 nd5 nd4 vdd vss sg13g2_inv_1
Xd6 nd6 nd5 vdd vss sg13g2_inv_1
Xd7 nd7 nd6 vdd vss sg13g2_inv_1
Xd8 nd8 nd7 vdd vss sg13g2_inv_1
Xd9 nd9 nd8 vdd vss sg13g2_inv_1
Xd10 nd10 nd9 vdd vss sg13g2_inv_1
Xd11 nd11 nd10 vdd vss sg13g2_inv_1
Xd12 nd12 nd11 vdd vss sg13g2_inv_1
Xd13 nd13 nd12 vdd vss sg13g2_inv_1
Xd14 nd14 nd13 vdd vss sg13g2_inv_1
Xd15 nd15 nd14 vdd vss sg13g2_inv_1
Xd16 nd16 nd15 vdd vss sg13g2_inv_1
Xd17 nd17 nd16 vdd vss sg13g2_inv_1
Xd18 nd18 nd17 vdd vss sg13g2_inv_1
Xd19 nd19 nd18 vdd vss sg13g2_inv_1
Xd20 nd20 nd19 vdd vss sg13g2_inv_1
Xd21 nd21 nd20 vdd vss sg13g2_inv_1
Xd22 nd22 nd21 vdd vss sg13g2_inv_1
Xd23 nd23 nd22 vdd vss sg13g2_inv_1
Xd24 late nd23 vdd vss sg13g2_inv_1

* sticky flag, D as deep as the clock's start so both see the same pulse
Xhold nhold up dn wide vdd vss sg13g2_nor3_1
Xholdb sample nhold vdd vss sg13g2_inv_1
Xclr clearb clear vdd vss sg13g2_inv_1
Xflag wide wideb late sample clearb vdd vss sg13g2_dfrbp_1
.ends
