* lane load stand-in, 50 fF a side
.subckt lane_load inp inn vdd vss
CP inp vss 50f
CN inn vss 50f
.ends
