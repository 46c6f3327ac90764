* Ampvane IF DC offset: RF port terminated, LO on, reset code 8
* 5 ns settling, then a 10-period LO window (2.222 ns) for the mean of the differential IF

.include circuits/mixer.sp
.include circuits/rx.sp

* supply through the package
Vsup sup 0 {vdd}
Lsup sup sup_l 1n
Rsup sup_l vdd 0.5

* RF port terminated, 50 Ohm and 50 fF pad per side
Rrf_p rf_p 0 50
Rrf_n rf_n 0 50
Cpad_p rf_p 0 50f
Cpad_n rf_n 0 50f

* LO source, 0 dBm available into 100 Ohm differential
Vlo_p los_p 0 sin(0 0.4472 4.5g)
Vlo_n los_n 0 sin(0 -0.4472 4.5g)
Rlo_p los_p lo_p 50
Rlo_n los_n lo_n 50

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
save v(if_p) v(if_n)
tran 4p 7.2223n 0 4p
let vif = v(if_p) - v(if_n)
meas tran vif_mean avg vif from=5n to=7.2222n
let offset_mv = 1000 * vif_mean
echo "offset_mv = $&offset_mv"
.endc
.end
