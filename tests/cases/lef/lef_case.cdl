* ============================================================================
* lef_case.cdl  Schematic of the LEF writer's test cell
* ============================================================================

.SUBCKT lef_case A Y VDD VSS
*.PININFO A:I Y:O VSS:B VDD:B
MN0 Y A VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP0 Y A VDD VDD sg13_hv_pmos W=1.5u L=0.45u
.ENDS
