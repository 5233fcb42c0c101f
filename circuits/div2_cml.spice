* 4 GHz divide-by-two with dummy
.subckt div2_cml ckp ckn dckp dckn outp outn ib1 ib2 ibd1 ibd2 vdd vss
* divider on I
XM qsn qsp ckw cknw outp outn ib1 vdd vss cml_latch_lp
XS outp outn cknw ckw qsp qsn ib2 vdd vss cml_latch_lp

* dummy on Q, the same ring so that its clock load matches
XDM dsn dsp dckw dcknw dmp dmn ibd1 vdd vss cml_latch_lp
XDS dmp dmn dcknw dckw dsp dsn ibd2 vdd vss cml_latch_lp

* wire estimates, I and Q feeds matched
RCKP ckp ckw 15 ; wire estimate, 100 um
RCKN ckn cknw 15 ; wire estimate, 100 um
CCKP ckw vss 20f ; wire estimate, 100 um
CCKN cknw vss 20f ; wire estimate, 100 um
RDKP dckp dckw 15 ; wire estimate, 100 um, matches the I feed
RDKN dckn dcknw 15 ; wire estimate, 100 um, matches the I feed
CDKP dckw vss 20f ; wire estimate, 100 um, matches the I feed
CDKN dcknw vss 20f ; wire estimate, 100 um, matches the I feed
.ends
