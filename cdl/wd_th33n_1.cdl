* ============================================================================
* wd_th33n_1.cdl  TH33 with active-low reset to 0, LVS reference
* ============================================================================
.SUBCKT wd_th33n_1 A B C RESET_B X VDD VSS
*.PININFO A:I B:I C:I RESET_B:I X:O VDD:B VSS:B

* set, two chains on the reset foot n3
MN0 Z C b1 VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN1 b1 B b2 VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN2 b2 A n3 VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN3 Z A a1 VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN4 a1 B a2 VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN5 a2 C n3 VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1

* hold1 and foot
MN6 Z X n2 VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN7 n2 A n3 VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN8 n2 B n3 VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN9 n2 C n3 VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN10 n3 RESET_B VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1

* reset, two chains
MP0 VDD B c2 VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP1 c2 C c1 VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP2 c1 A Z VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP3 Z B d1 VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP4 d1 C d2 VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP5 d2 A VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1

* hold0 and reset pull-up
MP6 Z X p2 VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP7 p2 A VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP8 p2 B VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP9 p2 C VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
MP10 Z RESET_B VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1

* output inverter
MN11 X Z VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MP11 X Z VDD VDD sg13_hv_pmos m=1 w=1.6u l=450.00n ng=1
.ENDS
