* ============================================================================
* wd_th12_1.cdl  TH12 (OR2), LVS reference
* ============================================================================
.SUBCKT wd_th12_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B

* NOR pull-down
MN0 nr A VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN1 nr B VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1

* NOR pull-up
MP0 p1 A VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP1 nr B p1 VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1

* output inverter
MN2 X nr VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MP2 X nr VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
.ENDS
