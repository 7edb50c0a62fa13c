* ============================================================================
* wd_tap.cdl  Substrate and well tap, LVS reference
* ============================================================================
.SUBCKT wd_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
