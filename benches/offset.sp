* Ampvane IF DC offset

.include benches/rx_bench.sp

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

* reset code 8
.param c0=0 c1=0 c2=0 c3=1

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
