# Design failures

Each entry is a failure met in simulation, with its cause and the fix that followed. Runs are schematic runs of the named bench.

## Dividers

**The 8 GHz latch could not drive its load.** With a mirrored 2 mA tail and 260 Ω loads the ring ran free at about 2.5 GHz with 50 mV of swing. Each output carries about 250 fF, because every lane buffer input adds about 30 fF a side and the next latch's data input about 47 fF. The lane buffer input pair was cut to 8 µm at 1 mA and the latch got 150 Ω loads.

**The 8 GHz latch stopped at slow (ss, 1.14 V, 125 °C).** The tail drain sat at about 0.23 V, so the tail was in triode and the loop gain fell to about 1. The tail device was removed. The clock pair is AC-coupled (216 fF) and biased from the ibias diode through 10 kΩ of rppd, which keeps the 50 µA bias input.

**The 2 GHz latch of div2_cml stopped at slow with its 0.22 V clock.** Without a tail it still free-ran at about 3.7 GHz, far above its 2 GHz operating point. It now has 1.8 kΩ loads and 4 µm devices, which puts its free-running rate near 2 GHz.

**The feedback output never rose in the first divider bench.** The kit inverter that made rst_n was wired with its pins in the wrong order (the kit's order is Y A VDD VSS), so rst_n stayed at 0.69 V. The bench was corrected.

**The quadrature row misses at every corner (open).** With 20 mismatch samples the 3σ bounds reach −6.9° at typical, ±16° at slow and −5.9° at fast, against ±2°. Runs with one block's mismatch switched off at a time split it into a per-lane part of about 1.4° σ (lane buffer input offset, about 6 mV σ, over the bus edge rate of 12 V/ns at typical and 6.5 V/ns at slow) and a part common to all lanes of about 1.1° σ (offsets in vco_buffer and in the 8 GHz latch's clock pair). A 30 % larger 8 GHz latch current did not help at slow, because the clock from vco_buffer shrank to 0.19 V. The next step is a dedicated I and Q bus driver, so that each lane buffer can have a four to nine times larger input pair, and a larger vco_buffer swing at slow.

## Oscillator

**The tuning range was too small.** Varactors of 20 µm gave 1.6 % over the control window and a negative overlap of -0.36 steps, because the ±0.4 V swing on the varactor gates averages the C-V curve. The varactors are now 64 µm with 1.2 pF coupling capacitors, which gives 3.5 to 4.5 % of tuning.

**The first varactor bias was noisy.** A replica fed from a PMOS mirror of 1 µm devices put about 40 nV/√Hz on the varactor gate bias (about -94 dBc/Hz at 1 MHz, hand estimate), and an RC filter on the mirror gate only reached 23 nV/√Hz, because its 100 kΩ resistor dominated. That replica also had only 20 to 40 mV of headroom at ss, 1.14 V, -40 °C. The replica is now fed through 4.7 kΩ from vdd with its source on a 1 kΩ divider (5.1 nV/√Hz at 1 MHz from `.noise` at typical, oscillator stopped).

**Drift depended on the replica current.** Band 4 drifted +26 MHz over 165 °C at 25 µA of replica current, +12.5 MHz at 45 µA and +1.3 MHz at 55 µA, because a weakly inverted replica over-tracks the threshold. The replica runs at about 53 µA.

**Band 0 did not start at slow, and the bench reported a ring-down as a frequency.** The 40 µm pair had too little gain with single-size bank switches. The pair is 56 µm and the bank switches are doubled. The bench now fails a run whose amplitude changes by more than 10 % across the measurement window.

**The tail current rose with the pair width.** The higher tail node raised the mirror output to 4.25 mA. The mirror ratio is now 70.

**Kvco spreads from 408 to 996 MHz/V over the corners (open).** The tank amplitude runs from 0.51 V at slow to 1.11 V at fast, and the varactor curve is averaged over that swing. Tail amplitude regulation is the likely fix. Lowering the varactor bias narrowed the spread from 1.86 to 1.55 times but stopped band 0 at slow, so it was reverted.

## Detector, pump and bias

**The reference receiver's first draft had its inverter pins swapped.** The kit's order is Y A VDD VSS. The second stage is now an inv_4.

**The detector overlap was 388 ps at slow with a plain NAND reset,** because the kit flip-flop's reset-to-Q path is long. The outputs are now gated with the delayed reset, and an inverter chain sets the overlap (182 ps at slow in the pfdcp bench).

**The pump's matching loop oscillated.** Two high-impedance poles, at the amplifier output and at the replica node, gave 2 to 3 µA of ripple current and a 69 ps static offset. The up-source gate is now a PMOS diode at half the master current that the amplifier trims, with the dominant pole at the replica node (2 pF). The offset fell to about 1 to 6 ps.

**The steering switches left both sides off mid-transition.** The PMOS switches were oversized. They were halved, and skewed drivers make up and upb cross low and dn and dnb cross high.

**The window comparator never tripped.** Its output device was the same size as its load diode. It is now twice the size.

**lock_sense caught 200 ps pulses.** Its data input came one gate later than the clock path, on top of the flip-flop's setup time. The data input is now a NOR3 of up, dn and wide, and the delay chain has 16 inverters.

**The pump measurement lost charge.** Resampling the pump current lost 4 % of the pulse charge, and least-squares drift removal took 2.4 % off the ripple tone. Both were fixed in the pump measurement code, whose tests cover them.

**Icp·R is not flat enough (open).** It runs from 0.909 to 1.214 V across corners and temperature, against the ±5 % that vdd alone should give. The uncascoded mirrors in bias_gen and in the pump master are the likely cause.

**The pump bench's servo operating point failed in one mismatch sample.** ngspice's default Sparse 1.3 solver returned NaN during gmin and source stepping on the full servo deck, which was ill-conditioned at every corner and sample. With the same deck and KLU, the same operating point converged on gmin stepping alone, and the nominal figures agree with Sparse to 0.01 ps of offset. The servo deck uses KLU.

**The pump bench's static and servo decks drew different mismatch for the pump.** ngspice draws each device's mismatch in instance order, and the two decks placed the pump differently, so a sample's matching figure and its spur came from different draws. Both decks now place the bias, pump and filter in the same order.

## Feedback chain

**The feedback chain miscounted at slow in the whole transistor loop.** At ss, 1.14 V, 125 °C the loop bench counted 40 to 54 oscillator cycles per feedback period. The first vco_buffer was a tailed pair with its gates at the tank's common mode, which is vdd, so the conducting device went into triode and the buffer swung only 0.15 V differential peak. div2_quad still divided but gave 0.16 V, too little to lock div2_cml, which free-ran at 2 to 3 oscillator cycles a period. More current with lower loads did not help (4 mA into 100 Ω gave 0.21 to 0.245 V), and an AC-coupled tailed pair starved its tail. vco_buffer is now a tailless pair, AC-coupled through 216 fF and biased from its ibias diode, with 133 Ω loads. It swings 0.29 V at slow, 0.58 V at typical and 0.79 V at fast, and the chain counts exactly 32 at every corner with the real oscillator. It adds about 5.8 mW at typical.

**The new buffer loads the tank more and lowered the oscillator by about 1.5 %.** The fixed tank capacitor was trimmed from 10.2 µm to 9.8 µm a side to restore the band centres.
