* wd_tie with the port L_HI joined to VDD
.subckt wd_tie L_HI L_LO VDD VSS
X0 out L_LO VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X1 VSS out L_LO VSS sg13_hv_nmos w=1u l=0.45u
X2 L_LO L_LO VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 VDD out out VDD sg13_hv_pmos w=1.6u l=0.45u
Rtie0 L_HI out 1m
Rtie1 VDD L_HI 1m
.ends wd_tie
