* wd_th12i_1 stand-in for the characteriser's tests: a switch-level NOR2.
* The pull-up (20 kohm) and pull-down (10 kohm) switch when an input crosses
* mid-rail of the typical corner (3.3 V), so that delay, slew, energy,
* input capacitance and leakage have closed forms.
.subckt wd_th12i_1 A B Y VDD VSS
ca A VSS 5f
cb B VSS 3f
cy Y VSS 2f
rleak VDD VSS 1g
bctl ctl VSS v = 3.3 * (1 - (1 - u(v(A, VSS) - 1.65)) * (1 - u(v(B, VSS) - 1.65)))
sdown Y VSS ctl VSS swn
sup VDD Y VSS ctl swp
.model swn sw vt=1.65 vh=0.01 ron=10k roff=1e14
.model swp sw vt=-1.65 vh=0.01 ron=20k roff=1e14
.ends wd_th12i_1
