* Ampvane IF DC offset

.include benches/rx_bench.sp

* RF port terminated, LO on
.param rf_source=0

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
