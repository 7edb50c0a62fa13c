* ============================================================================
* wd_fill_1.cdl  One-site filler, LVS reference
* ============================================================================
.SUBCKT wd_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
