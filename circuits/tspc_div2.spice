* TSPC divide-by-two
.subckt tspc_div2 clk q vdd vss
* precharged input stage, follows d while clk is low
XP1 na d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; stacked PMOS, twice the NMOS width
XP2 n1 clk na vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; matches XP1
XN1 n1 d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; pulls n1 down in one step

* evaluate stage, precharged while clk is low
XP3 n2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; precharge only
XN2 n2 n1 nb vss sg13_lv_nmos w=2u l=0.13u ng=1 ; stacked NMOS, discharges n2 within a quarter period
XN3 nb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; matches XN2

* output stage, inverts d on every rising clk edge
XP4 d n2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives d and the buffer
XN4 d clk nc vss sg13_lv_nmos w=2u l=0.13u ng=1 ; stacked, matches XN5
XN5 nc n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; matches XN4

* output buffer
XPB q d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives one flip-flop clock
XNB q d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the PMOS width
.ends
