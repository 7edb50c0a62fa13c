* wd_th22_1 netlist for the critical-charge tests, written by hand in the
* extracted format from its CDL, with two wiring capacitors.
.subckt wd_th22_1 A B X VDD VSS
X0 z A a1 VSS sg13_hv_nmos w=1u l=0.45u
X1 a1 B VSS VSS sg13_hv_nmos w=1u l=0.45u
X2 z X n2 VSS sg13_hv_nmos w=1u l=0.45u
X3 n2 A VSS VSS sg13_hv_nmos w=1u l=0.45u
X4 n2 B VSS VSS sg13_hv_nmos w=1u l=0.45u
X5 z A c1 VDD sg13_hv_pmos w=1.6u l=0.45u
X6 c1 B VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X7 z X p2 VDD sg13_hv_pmos w=1.6u l=0.45u
X8 p2 A VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X9 p2 B VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X10 X z VSS VSS sg13_hv_nmos w=1u l=0.45u
X11 X z VDD VDD sg13_hv_pmos w=1.6u l=0.45u
Cw0 A B 2.18e-16
Cw1 X z 5.44e-16
.ends wd_th22_1
