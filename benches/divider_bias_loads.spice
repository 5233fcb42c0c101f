* divider bench, bias loads for the amplitude loop search
* Include after divider_tank.spice in place of divider_lanes.spice, so that bias_gen sees the same loads.

* bias inputs of the bus drivers, lane buffers and feedback chain
XLQD1 iqd1 iqd1 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 ; bus driver bias diode
XLQD2 iqd2 iqd2 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 ; bus driver bias diode
XLD1 id1 id1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; 4 GHz latch bias diode
XLD2 id2 id2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; 4 GHz latch bias diode
XLDM1 idm1 idm1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; 4 GHz latch bias diode
XLDM2 idm2 idm2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ; 4 GHz latch bias diode
XLC2C ic2c ic2c 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; converter bias diode
XLL0 il0 il0 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; lane buffer bias diode
XLL1 il1 il1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; lane buffer bias diode
XLL2 il2 il2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; lane buffer bias diode
XLL3 il3 il3 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; lane buffer bias diode
XLL4 il4 il4 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; lane buffer bias diode
XLL5 il5 il5 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; lane buffer bias diode
XLL6 il6 il6 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; lane buffer bias diode
XLL7 il7 il7 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; lane buffer bias diode
