* wd_th22_1 drawn as an OR gate without hold devices: the output follows any
* input that is high, so a partial vector upsets a low output with no charge.
.subckt wd_th22_1 A B X VDD VSS
X0 z A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 z B VSS VSS sg13_hv_nmos w=1u l=0.45u
X2 z A c1 VDD sg13_hv_pmos w=1.6u l=0.45u
X3 c1 B VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X4 X z VSS VSS sg13_hv_nmos w=1u l=0.45u
X5 X z VDD VDD sg13_hv_pmos w=1.6u l=0.45u
.ends wd_th22_1
