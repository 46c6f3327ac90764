* Ampvane input match

.include benches/rx_bench.sp

* LO port terminated
* The RF source gives a 1 V differential EMF, so the incident wave is 0.5 V.
.param lo_on=0

* reset code 8
.param c0=0 c1=0 c2=0 c3=1

.control
set num_threads=1
ac lin 81 4.95g 5.55g
* datasheet plot vectors
write match.raw v(rf_p) v(rf_n) v(xdut.xmix.gm_p) v(xdut.xmix.gm_n)
let s11 = db((v(rf_p) - v(rf_n) - 0.5) / 0.5)
let lna_gain = db((v(xdut.tank_p) - v(xdut.tank_n)) / 0.5)
meas ac s11_db max s11 from=5.15g to=5.35g
meas ac s11_center_db find s11 at=5.2g
meas ac lna_gain_db find lna_gain at=5.2g
.endc
.end
