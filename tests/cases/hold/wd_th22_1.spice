* wd_th22_1 netlist for the hold tests, written by hand in the extracted
* format: wd_th22n_1 without the reset devices, with the foot node on VSS.
.subckt wd_th22_1 A B X VDD VSS
X0 VDD A p1 VDD sg13_hv_pmos w=1.6u l=0.45u
X1 z A n1 VSS sg13_hv_nmos w=1u l=0.45u
X2 p1 B z VDD sg13_hv_pmos w=1.6u l=0.45u
X3 n1 B VSS VSS sg13_hv_nmos w=1u l=0.45u
X4 p2 X VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X5 n2 X z VSS sg13_hv_nmos w=1u l=0.45u
X6 p2 A z VDD sg13_hv_pmos w=1.6u l=0.45u
X7 n2 A VSS VSS sg13_hv_nmos w=1u l=0.45u
X8 VDD z X VDD sg13_hv_pmos w=1.6u l=0.45u
X9 VSS z X VSS sg13_hv_nmos w=1u l=0.45u
X10 z B p2 VDD sg13_hv_pmos w=1.6u l=0.45u
X11 VSS B n2 VSS sg13_hv_nmos w=1u l=0.45u
Cw0 A B 2.18e-16
Cw1 X z 5.44e-16
.ends wd_th22_1
