* Loop bench reference, stepped in one branch
* The wrapper writes the PWL sources Vrefrest and Vrefstep on refrest and refstep. refin follows
* refrest until the control block alters Vrefsel to 1, and refstep from then on.

Vrefsel refsel 0 0
Bref refsrc 0 V = v(refrest) + v(refsel) * (v(refstep) - v(refrest))
Rref refsrc refin 50
