* wd_th12i_1 netlist for the hold tests, written by hand in the extracted
* format: a static NOR2.
.subckt wd_th12i_1 A B Y VDD VSS
X0 VDD A p1 VDD sg13_hv_pmos w=1.6u l=0.45u
X1 p1 B Y VDD sg13_hv_pmos w=1.6u l=0.45u
X2 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 VSS B Y VSS sg13_hv_nmos w=1u l=0.45u
Cw0 A B 1.2e-16
.ends wd_th12i_1
