* Ampvane input match

.include benches/rx_bench.sp

* 100 Ohm differential source of 1 V EMF, so the incident wave is 0.5 V
Vrf_p rfs_p 0 dc 0 ac 0.5
Vrf_n rfs_n 0 dc 0 ac 0.5 180
Rrf_p rfs_p rf_p 50
Rrf_n rfs_n rf_n 50
Cpad_p rf_p 0 50f
Cpad_n rf_n 0 50f

* LO port terminated, no tone
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50

* reset code 8
.param c0=0 c1=0 c2=0 c3=1

.control
set num_threads=1
ac lin 81 4.95g 5.55g
* port and gate voltages for the datasheet plots
write match.raw v(rf_p) v(rf_n) v(xdut.xmix.gm_p) v(xdut.xmix.gm_n)
let s11 = db((v(rf_p) - v(rf_n) - 0.5) / 0.5)
let lna_gain = db((v(xdut.tank_p) - v(xdut.tank_n)) / 0.5)
meas ac s11_db max s11 from=5.15g to=5.35g
meas ac s11_center_db find s11 at=5.2g
meas ac lna_gain_db find lna_gain at=5.2g
.endc
.end
