* Shared bench around rx

.include circuits/mixer.sp
.include circuits/rx.sp

* flat supply and reference
.param supply_start=1 supply_ramp=1n iref_nominal=50u iref_step=0 iref_step_time=1

* supply through the package
Vsup sup 0 pwl(0 {supply_start*vdd} {supply_ramp} {vdd})
Lsup sup sup_l 1n
Rsup sup_l vdd 0.5

* reference current, 1 MOhm
Iref 0 iref pwl(0 {iref_nominal} {iref_step_time} {iref_nominal} {iref_step_time+10n} {iref_nominal*(1+iref_step)})
Rref iref 0 1meg

* tank code levels
Vc0 code0 0 {c0*vdd}
Vc1 code1 0 {c1*vdd}
Vc2 code2 0 {c2*vdd}
Vc3 code3 0 {c3*vdd}

* trim levels, reset step 4
.param t0=0 t1=0 t2=1
Vt0 trim0 0 {t0*vdd}
Vt1 trim1 0 {t1*vdd}
Vt2 trim2 0 {t2*vdd}

* IF load
Rif if_p if_n 1k
Cif if_p if_n 200f

Xdut rf_p rf_n lo_p lo_n if_p if_n iref code0 code1 code2 code3 trim0 trim1 trim2 vdd 0 rx

* RF and LO ports
.include benches/ports.sp

* bond pads
Cpad_p rf_p 0 50f
Cpad_n rf_n 0 50f
