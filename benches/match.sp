* Ampvane input match: differential S11 over 5.15 to 5.35 GHz at reset code 8

.include circuits/mixer.sp
.include circuits/rx.sp

* supply through the package
Vsup sup 0 {vdd}
Lsup sup sup_l 1n
Rsup sup_l vdd 0.5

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

* reference current with 1 MOhm output resistance
Iref 0 iref 50u
Rref iref 0 1meg

* tank code from static levels, reset code 8 (c3 is the most significant bit)
.param c0=0 c1=0 c2=0 c3=1
Vc0 code0 0 {c0*vdd}
Vc1 code1 0 {c1*vdd}
Vc2 code2 0 {c2*vdd}
Vc3 code3 0 {c3*vdd}

* IF load
Rif if_p if_n 1k
Cif if_p if_n 200f

Xdut rf_p rf_n lo_p lo_n if_p if_n iref code0 code1 code2 code3 vdd 0 rx

.control
set num_threads=1
ac lin 81 4.95g 5.55g
let s11 = db((v(rf_p) - v(rf_n) - 0.5) / 0.5)
let lna_gain = db((v(xdut.tank_p) - v(xdut.tank_n)) / 0.5)
meas ac s11_db max s11 from=5.15g to=5.35g
meas ac s11_center_db find s11 at=5.2g
meas ac lna_gain_db find lna_gain at=5.2g
.endc
.end
