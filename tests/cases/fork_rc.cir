RC driven by one of two sources
Vrest rest 0 PWL(0 0 1n 1 2n 1 2.1n 0 4n 0 5n 1)
Vstep stepped 0 PWL(0 0 1n 1 2n 1 2.1n 0 2.5n 0 2.6n 1 4n 1 5n 1)
Vsel sel 0 0
Bsel in 0 V = v(rest) + v(sel) * (v(stepped) - v(rest))
R1 in out 1k
C1 out 0 1p
.end
