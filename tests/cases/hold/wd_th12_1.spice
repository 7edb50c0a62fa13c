* wd_th12_1 netlist for the hold tests, written by hand in the extracted
* format: a NOR2 into nr, then an inverter to X.
.subckt wd_th12_1 A B X VDD VSS
X0 VDD A p1 VDD sg13_hv_pmos w=1.6u l=0.45u
X1 p1 B nr VDD sg13_hv_pmos w=1.6u l=0.45u
X2 nr A VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 VSS B nr VSS sg13_hv_nmos w=1u l=0.45u
X4 X nr VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X5 VSS nr X VSS sg13_hv_nmos w=1u l=0.45u
Cw0 A B 1.2e-16
Cw1 nr X 1.4e-16
.ends wd_th12_1
