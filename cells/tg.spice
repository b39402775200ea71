* ============================================================================
* tg.spice : bottom-plate transmission-gate switch
* ============================================================================
.subckt tg A B EN ENB VDD VSS wn=8u wp=8u

* Both halves are near threshold at mid-rail at ss, 1.08 V, -40 C, so 8 um keeps
* the on-resistance near 10 kohm there and the switch pole above 5 MHz.
xn A EN  B VSS sg13_lv_nmos w={wn} l=0.13u
xp A ENB B VDD sg13_lv_pmos w={wp} l=0.13u
.ends tg
