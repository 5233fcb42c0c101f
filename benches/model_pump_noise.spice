* Loop model bench, pump noise with up and down on
* Include after model_pump_bias.spice and the pump, whose code inputs the wrapper ties to vdd or
* ground and whose output is out. The wrapper sets force_v, where out is held.

* A noiseless 1 ohm sense makes the output voltage density equal the current density.
Rsense out force 1 noisy=0
Vforce force 0 dc {force_v} ac 1
