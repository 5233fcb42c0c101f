* Pump current at the lock point
* The wrapper sets vforce, the voltage that out is held at.

* supplies and bias
Vdd vdd 0 {vdd}
Xbias vdd nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp ibcp nsp vdd 0 bias_gen
Vsp nsp 0 0

* switch inputs, both off until the control block alters them
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* pump into a held output
Xcp up upb dn dnb out vdd 0 0 vdd ibcp vdd 0 cp
Vout out 0 {vforce}

.options method=trap
