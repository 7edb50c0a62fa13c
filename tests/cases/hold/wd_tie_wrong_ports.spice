* wd_tie with a port named HI instead of L_HI
.subckt wd_tie HI L_LO VDD VSS
X0 HI L_LO VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X1 VSS HI L_LO VSS sg13_hv_nmos w=1u l=0.45u
X2 L_LO L_LO VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 VDD HI HI VDD sg13_hv_pmos w=1.6u l=0.45u
.ends wd_tie
