* wd_tie netlist for the hold tests, written by hand in the extracted
* format: a cross-coupled pair with a diode-connected device on each output.
.subckt wd_tie L_HI L_LO VDD VSS
X0 L_HI L_LO VDD VDD sg13_hv_pmos w=1.6u l=0.45u
X1 VSS L_HI L_LO VSS sg13_hv_nmos w=1u l=0.45u
X2 L_LO L_LO VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 VDD L_HI L_HI VDD sg13_hv_pmos w=1.6u l=0.45u
Cw0 L_HI L_LO 1.1e-16
Cw1 L_HI VDD 2.3e-16
Cw2 L_LO VSS 2.0e-16
.ends wd_tie
