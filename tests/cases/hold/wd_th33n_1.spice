* wd_th33n_1 netlist for the hold tests, written by hand in the extracted
* format: a static TH33 with hysteresis and an active-low reset.
.subckt wd_th33n_1 A B C RESET_B X VDD VSS
X0 z A n1 VSS sg13_hv_nmos w=1u l=0.45u
X1 n1 B n4 VSS sg13_hv_nmos w=1u l=0.45u
X2 n4 C n3 VSS sg13_hv_nmos w=1u l=0.45u
X3 z X n2 VSS sg13_hv_nmos w=1u l=0.45u
X4 n2 A n3 VSS sg13_hv_nmos w=1u l=0.45u
X5 n2 B n3 VSS sg13_hv_nmos w=1u l=0.45u
X6 n2 C n3 VSS sg13_hv_nmos w=1u l=0.45u
X7 n3 RESET_B VSS VSS sg13_hv_nmos w=1u l=0.45u
X8 VDD A p1 VDD sg13_hv_pmos w=1.6u l=0.45u
X9 p1 B p3 VDD sg13_hv_pmos w=1.6u l=0.45u
X10 p3 C z VDD sg13_hv_pmos w=1.6u l=0.45u
X11 VDD X p2 VDD sg13_hv_pmos w=1.6u l=0.45u
X12 p2 A z VDD sg13_hv_pmos w=1.6u l=0.45u
X13 p2 B z VDD sg13_hv_pmos w=1.6u l=0.45u
X14 p2 C z VDD sg13_hv_pmos w=1.6u l=0.45u
X15 VDD RESET_B z VDD sg13_hv_pmos w=1.6u l=0.45u
X16 VDD z X VDD sg13_hv_pmos w=1.6u l=0.45u
X17 VSS z X VSS sg13_hv_nmos w=1u l=0.45u
Cw0 X z 5.4e-16
.ends wd_th33n_1
