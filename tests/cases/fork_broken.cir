RC with a missing model
R1 in out 1k
C1 out 0 1p
Vin in 0 PWL(0 0 1n 1)
M1 out in 0 0 nokit_nmos w=1u l=1u
.end
