* loop filter
.subckt loop_filter vctrl vss

* zero resistor
XR1 vctrl nz vss rppd w=1u l=23.7u ; 6.2 kohm with contacts, filter unit width

* integrating capacitor, four 7 pF plates
XC1a nz vss cap_cmim w=68.3u l=68.3u ; 28 pF in four
XC1b nz vss cap_cmim w=68.3u l=68.3u ; matches XC1a
XC1c nz vss cap_cmim w=68.3u l=68.3u ; matches XC1a
XC1d nz vss cap_cmim w=68.3u l=68.3u ; matches XC1a

* ripple capacitor
XC2 vctrl vss cap_cmim w=25.8u l=25.8u ; 1.0 pF
.ends
