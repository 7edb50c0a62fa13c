* ============================================================================
* wd_th12i_1.cdl  Inverting TH12 (NOR2), LVS reference
* ============================================================================
.SUBCKT wd_th12i_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B

* pull-down
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN1 Y A VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN2 Y B VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN3 Y B VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1

* pull-up
MP0 c1 A VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP1 Y B c1 VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP2 d1 A VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP3 Y B d1 VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
.ENDS
