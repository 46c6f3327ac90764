* Mixer core transconductance, LO switched

* supplies
Vdd vdd 0 {vdd}
Vif vdd_if 0 {vdd}

* transconductor servo
* Two servos set the bias by current (3.4 mA per side here), so the bench follows any resizing
* of the core.
Bgm vb_gm 0 v = 0.6 + 0.6 * tanh(2000 * (6.8m + i(vdd) + i(vif)))
Vgp gate_p vb_gm dc 5m
Vgn gate_n vb_gm dc -5m
* gate resistors of the mixer
Rg_p gate_p g_p 10k
Rg_n gate_n g_n 10k

* bleed servo, half current
Bbl vb_bleed 0 v = 0.6 - 0.6 * tanh(2000 * (3.4m + i(vdd)))
Rb vb_bleed vbl 10k

* LO held switched (lo_p high)
* Each tail then reaches one IF load through one quad device.
Vlo_p lob_p 0 1.25
Vlo_n lob_n 0 0.65
Rl_p lob_p lo_p 10k
Rl_n lob_n lo_n 10k
* IF loads
Rif_p vdd_if if_p 250
Rif_n vdd_if if_n 250

Xdut g_p g_n lo_p lo_n if_p if_n tail_p tail_n vbl vdd 0 mixer_core

.nodeset v(vb_gm)=0.55 v(vb_bleed)=0.6

.control
set num_threads=1
* gm at +-10 mV
op
let plus = (v(if_n) - v(if_p)) / 250
let quad = -1000 * i(vif) / 2
let tail = (v(tail_p) + v(tail_n)) / 2
alter vgp dc = -5m
alter vgn dc = 5m
op
let minus = (v(if_n) - v(if_p)) / 250
let gm_ms = 1000 * (op1.plus - minus) / 20m
echo "gm_ms = $&gm_ms"
echo "quad_ma = $&op1.quad"
echo "tail_v = $&op1.tail"
.endc
.end
