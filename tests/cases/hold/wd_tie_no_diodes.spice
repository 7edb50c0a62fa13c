* wd_tie without its diode-connected devices: the pair keeps a wrong
* power-up state
.subckt wd_tie L_HI L_LO VDD VSS
X0 L_HI L_LO VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X1 VSS L_HI L_LO VSS sg13_hv_nmos w=1u l=0.45u
Cw0 L_HI L_LO 1.1e-16
.ends wd_tie
