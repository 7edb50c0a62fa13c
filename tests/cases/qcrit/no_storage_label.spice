* wd_th22_1 whose storage node has lost its label, so that the extraction
* names it net7.
.subckt wd_th22_1 A B X VDD VSS
X0 net7 A a1 VSS sg13_hv_nmos w=1u l=0.45u
X1 a1 B VSS VSS sg13_hv_nmos w=1u l=0.45u
X2 net7 X n2 VSS sg13_hv_nmos w=1u l=0.45u
X3 n2 A VSS VSS sg13_hv_nmos w=1u l=0.45u
X4 n2 B VSS VSS sg13_hv_nmos w=1u l=0.45u
X5 net7 A c1 VDD sg13_hv_pmos w=1.6u l=0.45u
X6 c1 B VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X7 net7 X p2 VDD sg13_hv_pmos w=1.6u l=0.45u
X8 p2 A VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X9 p2 B VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X10 X net7 VSS VSS sg13_hv_nmos w=1u l=0.45u
X11 X net7 VDD VDD sg13_hv_pmos w=1.6u l=0.45u
Cw0 A B 2.18e-16
Cw1 X net7 5.44e-16
.ends wd_th22_1
