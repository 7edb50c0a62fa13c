* wd_buf_4 with the four PFET fingers of the output stage missing, so X is
* only pulled down
.subckt wd_buf_4 A X VDD VSS
X0 nb A VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X1 VSS A nb VSS sg13_hv_nmos w=1u l=0.45u
X6 X nb VSS VSS sg13_hv_nmos w=1u l=0.45u
X7 VSS nb X VSS sg13_hv_nmos w=1u l=0.45u
X8 X nb VSS VSS sg13_hv_nmos w=1u l=0.45u
X9 VSS nb X VSS sg13_hv_nmos w=1u l=0.45u
Cw0 A nb 9.4e-17
Cw1 nb X 3.1e-16
.ends wd_buf_4
