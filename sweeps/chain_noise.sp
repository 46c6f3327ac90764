* Ampvane chain noise, LO off

.include benches/rx_bench.sp

* balun source, LO terminated
.param rf_source=2 lo_on=0

* IF test current
Iif if_n if_p dc 0 ac 0

* reset code 8
.param c0=0 c1=0 c2=0 c3=1

.control
set num_threads=1

* IF load resistance
op
let load_p_ohm = (v(vdd) - v(if_p)) / (-@n.xdut.xload.xrl_p.nr1[ibody])
let load_n_ohm = (v(vdd) - v(if_n)) / (-@n.xdut.xload.xrl_n.nr1[ibody])
print load_p_ohm load_n_ohm

* A noise run of one point makes its spectrum the current plot and no integrated plot, so
* each file is written from the current plot rather than by plot number.
noise v(xdut.tank_p,xdut.tank_n) Vemf lin 1 5.2g 5.2g
write chain_noise_tank.raw all
noise v(xdut.xmix.gm_p,xdut.xmix.gm_n) Vemf lin 1 5.2g 5.2g
write chain_noise_gate.raw all
noise v(xdut.xmix.tail_p,xdut.xmix.tail_n) Vemf lin 1 5.2g 5.2g
write chain_noise_tail.raw all

* image band
noise v(xdut.xmix.gm_p,xdut.xmix.gm_n) Vemf lin 1 3.8g 3.8g
write chain_noise_gate_image.raw all
noise v(xdut.xmix.tail_p,xdut.xmix.tail_n) Vemf lin 1 3.8g 3.8g
write chain_noise_tail_image.raw all

* IF with device shares
noise v(if_p,if_n) Vemf lin 1 700meg 700meg 1
write chain_noise_if.raw all

* gains from the EMF
ac lin 1 5.2g 5.2g
write chain_noise_ac.raw v(xdut.tank_p) v(xdut.tank_n) v(xdut.xmix.gm_p) v(xdut.xmix.gm_n) v(xdut.xmix.tail_p) v(xdut.xmix.tail_n)
ac lin 1 3.8g 3.8g
write chain_noise_ac_image.raw v(xdut.xmix.gm_p) v(xdut.xmix.gm_n) v(xdut.xmix.tail_p) v(xdut.xmix.tail_n)

* IF impedance, source off
alter @vemf[acmag] = 0
alter @iif[acmag] = 1
ac lin 1 700meg 700meg
write chain_noise_if_ac.raw v(if_p) v(if_n)
.endc
.end
