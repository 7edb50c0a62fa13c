* wd_inv_2 netlist for the hold tests, written by hand in the extracted
* format: an inverter of two fingers.
.subckt wd_inv_2 A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X1 VDD A Y VDD sg13_hv_pmos w=1.6u l=0.45u
X2 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 VSS A Y VSS sg13_hv_nmos w=1u l=0.45u
Cw0 A Y 1.6e-16
.ends wd_inv_2
