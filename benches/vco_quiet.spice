* Oscillator bench, test current on the varactor gate bias
* Include after vco.spice. The control block steps Itest_bias to read the bias node's resistance.

Itest_bias xcore.vgb 0 DC 0
