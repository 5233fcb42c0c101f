* Loop settling run
* The wrapper sets the behavioural tuning a0 a1 a2, phase0, clear_at, ratio and fref, and includes the
* reference on refin ahead of this deck.

* supplies
Vdd vdd 0 {vdd}
Vbeh vbeh 0 {vdd}

* reference receiver
Xrx refin ref vdd 0 ref_rx

* detector, pump, filter, control window
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vctrl vdd 0 0 vdd ibcp vdd 0 cp
Xlf vctrl 0 loop_filter
* oscillator's dc current into vctrl, from the wrapper's vctrl_load
Iosc 0 vctrl {vctrl_load}
Xref vctrl 0 vdd 0 vdd 0 vmid vlo vhi vdd 0 vctrl_ref
Xcmp vctrl vlo vhi hi lo ibcmp vdd 0 window_cmp
Xls up dn clear wide vdd 0 lock_sense
Xbias vdd nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp ibcp ibcmp vdd 0 bias_gen
Vsp nsp 0 0

* lock_sense clear, at the start and again at clear_at
Vclr clear 0 PWL(0 {vdd} 0.5n {vdd} 0.53n 0 {clear_at} 0 {clear_at+3e-11} {vdd} {clear_at+1e-9} {vdd} {clear_at+1.03e-9} 0)

* varactor bias doublet, doublet_fraction and doublet_tau set by the wrapper
* The oscillator follows doublet_fraction of a vctrl step at once and the rest within doublet_tau.
Edoublet vfar 0 vctrl 0 1
Rdoublet vfar vslow 1k
Cdoublet vslow 0 {doublet_tau/1000}
Btune vtune 0 V={doublet_fraction}*v(vctrl)+(1-{doublet_fraction})*v(vslow)

* behavioural oscillator and feedback divider
* The ph node integrates the feedback phase, in cycles, relative to the reference.
Bph 0 ph I=(({a0})+({a1})*v(vtune)+({a2})*v(vtune)*v(vtune))/{ratio}-{fref}
Cph ph 0 1
Rph ph 0 1e12
Bfb fbsrc 0 V=v(vbeh)/2*(1+tanh(70*sin(2*pi*({fref}*time+v(ph)+{phase0}))))
Rfb fbsrc fb 100

* Tight step control lets the bench take a 100 ps largest step through the run.
.options method=trap trtol=1
