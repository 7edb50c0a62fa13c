* ============================================================================
* wd_th22n_1.cdl  TH22 with reset to 0, LVS reference
* ============================================================================
.SUBCKT wd_th22n_1 A B RST X VDD VSS
*.PININFO A:I B:I RST:I X:O VDD:B VSS:B

* set and hold1
MN0 n1 B VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN1 Z A n1 VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN2 Z X n2 VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN3 n2 A VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN4 n2 B VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1

* reset and hold0
MP0 p1 B VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP1 Z A p1 VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP2 Z X p2 VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP3 p2 A VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP4 p2 B VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1

* output stage, X = !(Z + RST); while RST is high, Z follows !(A.B)
MN5 X Z VSS VSS sg13_hv_nmos m=1 w=0.88u l=450.00n ng=1
MN6 X RST VSS VSS sg13_hv_nmos m=1 w=0.88u l=450.00n ng=1
MP5 p3 Z VDD VDD sg13_hv_pmos m=1 w=1.3u l=450.00n ng=1
MP6 X RST p3 VDD sg13_hv_pmos m=1 w=1.3u l=450.00n ng=1
.ENDS
