* wd_tie with the pull-up of L_HI split into two PFETs in series through the
* inner net p1, as extracted with the output on the inner net out
.subckt wd_tie L_HI L_LO VDD VSS
X0 p1 L_LO VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X1 out L_LO p1 VDD sg13_hv_pmos w=1.6u l=0.45u
X2 VSS out L_LO VSS sg13_hv_nmos w=1u l=0.45u
X3 L_LO L_LO VSS VSS sg13_hv_nmos w=1u l=0.45u
X4 VDD out out VDD sg13_hv_pmos w=1.6u l=0.45u
Cw0 out L_LO 1.1e-16
Cw1 p1 VDD 4.0e-17
Rtie0 L_HI out 1m
.ends wd_tie
