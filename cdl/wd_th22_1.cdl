* ============================================================================
* wd_th22_1.cdl  TH22 C-element without reset, LVS reference
* ============================================================================
.SUBCKT wd_th22_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B

* set and hold1
MN0 Z A a1 VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN1 a1 B VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN2 Z X n2 VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN3 n2 A VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN4 n2 B VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1

* reset and hold0
MP0 Z A c1 VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP1 c1 B VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP2 Z X p2 VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP3 p2 A VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP4 p2 B VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1

* output inverter
MN5 X Z VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MP5 X Z VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
.ENDS
