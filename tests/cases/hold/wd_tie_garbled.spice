* wd_tie with the line of X2 cut short
.subckt wd_tie L_HI L_LO VDD VSS
X0 L_HI L_LO VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X1 VSS L_HI L_LO VSS sg13_hv_nmos w=1u l=0.45u
X2 L_LO L_LO VSS
X3 VDD L_HI L_HI VDD sg13_hv_pmos w=1.6u l=0.45u
.ends wd_tie
