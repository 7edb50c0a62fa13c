* wd_tie stand-in for the characteriser's tests: each output through 10 kohm
* to its rail, and 1 Gohm from VDD to VSS, so that the leakage is VDD^2 / 1 Gohm.
.subckt wd_tie L_HI L_LO VDD VSS
rhi VDD L_HI 10k
rlo L_LO VSS 10k
rleak VDD VSS 1g
.ends wd_tie
