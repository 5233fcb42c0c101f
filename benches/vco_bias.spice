* Oscillator bench bias
* Include after vco.spice with its bias currents at zero, so that bias_gen feeds the same nodes
* through sense sources.

* bias, unused outputs sink to ground
Xbias vdd bias_ivco bias_ivbuf bias_iq1 bias_iq2 nspare nspare nspare nspare nspare nspare nspare nspare nspare
+ nspare nspare nspare nspare nspare nspare nspare nspare vdd 0 bias_gen
Vspare nspare 0 0
Vsense_ivco bias_ivco ivco 0
Vsense_ivbuf bias_ivbuf ivbuf 0
Vsense_iq1 bias_iq1 iq1 0
Vsense_iq2 bias_iq2 iq2 0
