* wd_th22n_1 with the ports A and B tied
.subckt wd_th22n_1 A B RESET_B X VDD VSS
X0 VDD A p1 VDD sg13_hv_pmos w=1.6u l=0.45u
X1 z A n1 VSS sg13_hv_nmos w=1u l=0.45u
X2 p1 B z VDD sg13_hv_pmos w=1.6u l=0.45u
X3 n1 B n3 VSS sg13_hv_nmos w=1u l=0.45u
X4 p2 X VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X5 n2 X z VSS sg13_hv_nmos w=1u l=0.45u
X6 p2 A z VDD sg13_hv_pmos w=1.6u l=0.45u
X7 n2 A n3 VSS sg13_hv_nmos w=1u l=0.45u
X8 VDD z X VDD sg13_hv_pmos w=1.6u l=0.45u
X9 VSS z X VSS sg13_hv_nmos w=1u l=0.45u
X10 z B p2 VDD sg13_hv_pmos w=1.6u l=0.45u
X11 z RESET_B VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X12 n3 B n2 VSS sg13_hv_nmos w=1u l=0.45u
X13 n3 RESET_B VSS VSS sg13_hv_nmos w=1u l=0.45u
Rtie0 A B 1m
.ends wd_th22n_1
