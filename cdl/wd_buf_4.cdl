* ============================================================================
* wd_buf_4.cdl  Buffer, four-finger output stage, LVS reference
* ============================================================================
.SUBCKT wd_buf_4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B

* input inverter
MN0 nb A VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MP0 nb A VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1

* output pull-down
MN1 X nb VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN2 X nb VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN3 X nb VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN4 X nb VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1

* output pull-up
MP1 X nb VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP2 X nb VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP3 X nb VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP4 X nb VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
.ENDS
