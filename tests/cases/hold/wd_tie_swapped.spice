* wd_tie with its outputs exchanged: L_LO is pulled up and L_HI down
.subckt wd_tie L_HI L_LO VDD VSS
X0 L_LO L_HI VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X1 VSS L_LO L_HI VSS sg13_hv_nmos w=1u l=0.45u
X2 L_HI L_HI VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 VDD L_LO L_LO VDD sg13_hv_pmos w=1.6u l=0.45u
.ends wd_tie
