* Ampvane mixer core transconductor, pins held at the running chain's mean voltages

* set by the model bench from the chain's sweep records at the same corner and code
.param gate_cm=0.55 tail=0.4 if_dc=0.7 lo_dc=0.6 bleed=0.5 supply=1.2

Vdd vdd 0 {supply}
Vbl vb_bleed 0 {bleed}

* differential gate drive about the running gate bias
Vcm gate_cm 0 {gate_cm}
Vdiff drive 0 0
Eg_p g_p gate_cm drive 0 0.5
Eg_n g_n gate_cm drive 0 -0.5

* tails held, so the quad and the bleed pair draw fixed currents and the change is the pair's own
Vt_p tail_p 0 {tail}
Vt_n tail_n 0 {tail}
Vif_p if_p 0 {if_dc}
Vif_n if_n 0 {if_dc}
Vlo_p lo_p 0 {lo_dc}
Vlo_n lo_n 0 {lo_dc}

Xdut g_p g_n lo_p lo_n if_p if_n tail_p tail_n vb_bleed vdd 0 mixer_core

.control
set num_threads=1
dc Vdiff -0.4 0.4 0.01
write transconductor_dc.raw i(vt_p) i(vt_n)
.endc
.end
