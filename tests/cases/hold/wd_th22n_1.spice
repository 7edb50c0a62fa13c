* The cells of bench hold_th22n
* wd_th22n_1, extracted by Magic
.subckt wd_th22n_1 A B RESET_B X VDD VSS
X0 VDD A p1 VDD sg13_hv_pmos ad=0.304p pd=1.98u as=0.2p ps=1.85u w=1.6u l=0.45u pre_layout=0
X1 z A n1 VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.125p ps=1.25u w=1u l=0.45u pre_layout=0
X2 p1 B z VDD sg13_hv_pmos ad=0.2p pd=1.85u as=0.304p ps=1.98u w=1.6u l=0.45u pre_layout=0
X3 n1 B n3 VSS sg13_hv_nmos ad=0.125p pd=1.25u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X4 p2 X VDD VDD sg13_hv_pmos ad=0.544p pd=3.88u as=0.304p ps=1.98u w=1.6u l=0.45u pre_layout=0
X5 n2 X z VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X6 p2 A z VDD sg13_hv_pmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.45u pre_layout=0
X7 n2 A n3 VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X8 VDD z X VDD sg13_hv_pmos ad=0.304p pd=1.98u as=0.544p ps=3.88u w=1.6u l=0.45u pre_layout=0
X9 VSS z X VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X10 z B p2 VDD sg13_hv_pmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.45u pre_layout=0
X11 z RESET_B VDD VDD sg13_hv_pmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.45u pre_layout=0
X12 n3 B n2 VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X13 n3 RESET_B VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
Cw0 A B 2.1834e-16
Cw1 A RESET_B 7.22e-17
Cw2 A VDD 3.7939e-16
Cw3 A VSS 2.8869e-16
Cw4 A X 6.3929e-16
Cw5 A n2 2.9e-17
Cw6 A n3 3.42e-17
Cw7 A p2 5.153e-17
Cw8 A z 5.4937e-16
Cw9 B RESET_B 5.75e-18
Cw10 B VDD 3.7691e-16
Cw11 B VSS 2.6558e-16
Cw12 B X 2.823e-16
Cw13 B n2 4.39e-17
Cw14 B n3 2.219e-17
Cw15 B p2 8.925e-17
Cw16 B z 2.3489e-16
Cw17 RESET_B VDD 2.1887e-16
Cw18 RESET_B VSS 1.5718e-16
Cw19 RESET_B X 1.7792e-16
Cw20 RESET_B n3 1.193e-17
Cw21 RESET_B z 3.2193e-16
Cw22 VDD VSS 1.3613e-16
Cw23 VDD X 3.9979e-16
Cw24 VDD n2 2.98e-18
Cw25 VDD p1 5.31e-18
Cw26 VDD p2 2.4407e-16
Cw27 VDD z 4.3097e-16
Cw28 VSS X 3.6922e-16
Cw29 VSS n1 1.27e-18
Cw30 VSS n2 2.6002e-16
Cw31 VSS n3 7.776e-17
Cw32 VSS p2 2.496e-17
Cw33 VSS z 3.1161e-16
Cw34 X n2 4.78e-17
Cw35 X p1 2.87e-18
Cw36 X p2 8.206e-17
Cw37 X z 5.442e-16
Cw38 n1 n2 8.97e-18
Cw39 n1 n3 1.22e-18
Cw40 n1 z 6.91e-18
Cw41 n2 n3 1.8262e-16
Cw42 n2 p2 5.4e-18
Cw43 n2 z 1.2205e-16
Cw44 n3 z 2.8327e-16
Cw45 p1 p2 1.462e-17
Cw46 p1 z 3.42e-18
Cw47 p2 z 1.5182e-16
.ends wd_th22n_1
