* wd_buf_4 netlist for the hold tests, written by hand in the extracted
* format: an input inverter to nb, then an output inverter of four fingers.
.subckt wd_buf_4 A X VDD VSS
X0 nb A VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X1 VSS A nb VSS sg13_hv_nmos w=1u l=0.45u
X2 X nb VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X3 VDD nb X VDD sg13_hv_pmos w=1.6u l=0.45u
X4 X nb VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X5 VDD nb X VDD sg13_hv_pmos w=1.6u l=0.45u
X6 X nb VSS VSS sg13_hv_nmos w=1u l=0.45u
X7 VSS nb X VSS sg13_hv_nmos w=1u l=0.45u
X8 X nb VSS VSS sg13_hv_nmos w=1u l=0.45u
X9 VSS nb X VSS sg13_hv_nmos w=1u l=0.45u
Cw0 A nb 9.4e-17
Cw1 nb X 3.1e-16
.ends wd_buf_4
