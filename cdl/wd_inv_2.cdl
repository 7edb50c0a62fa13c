* ============================================================================
* wd_inv_2.cdl  Inverter, two fingers, LVS reference
* ============================================================================
.SUBCKT wd_inv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B

* pull-down
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN1 Y A VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1

* pull-up
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP1 Y A VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
.ENDS
