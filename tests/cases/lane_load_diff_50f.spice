* lane load stand-in, 25 fF across the pair, which a differential drive sees as 50 fF a side
.subckt lane_load inp inn vdd vss
CD inp inn 25f
.ends
