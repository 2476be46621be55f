* a por whose rdy follows VPUMP and never falls: the model bench must fail on it
.subckt por VPUMP VSS en_h ib_por pg rdy rdyb
r1 VPUMP rdy 10k
r2 rdyb VSS 10k
r3 ib_por VSS 1meg
.ends por
