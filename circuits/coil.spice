* centre-tapped tank coil
.subckt coil outp outn ct vss

* Ideal inductors stand for the coil because the PDK has no inductor model.
Lp outp np 0.5n ; half of the 1.0 nH differential coil
Ln outn nn 0.5n ; matches Lp

* Series loss follows the metal's 0.39 %/C so that the tank loss tracks temperature.
.model coil_metal r tnom=25 tc1=3.9e-3
Rp np ct coil_metal r=2.513 ; Q = 10 at 8 GHz with both halves
Rn nn ct coil_metal r=2.513 ; matches Rp

* winding capacitance to substrate
Cp outp vss 25f ; estimate for a 1 nH spiral on top metal
Cn outn vss 25f ; matches Cp
.ends
