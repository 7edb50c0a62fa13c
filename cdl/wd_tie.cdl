* ============================================================================
* wd_tie.cdl  Tie-high and tie-low pair, LVS reference
* ============================================================================
.SUBCKT wd_tie L_HI L_LO VDD VSS
*.PININFO L_HI:O L_LO:O VDD:B VSS:B

* cross-coupled drivers
MP1 L_HI L_LO VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MN1 L_LO L_HI VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1

* start-up diodes
MN0 L_LO L_LO VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MP0 L_HI L_HI VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
.ENDS
