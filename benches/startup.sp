* Ampvane bias start-up and 10% iref step

.include benches/rx_bench.sp

* both ports terminated
.param rf_source=0 lo_on=0

* reset code 8
.param c0=0 c1=0 c2=0 c3=1

* ramp and iref step
.param supply_start=0 supply_ramp=1u iref_step=0.1 iref_step_time=3.2u

.control
set num_threads=1

* supply taps from circuits
shell python3 $ROOT/benches/startup_post.py --saves startup_saves.ngs
source startup_saves.ngs

* operating point at full supply
echo operating point at full supply
alterparam supply_start=1
reset
save $startup_taps
op
write startup_op.raw

* ramp, then iref step
echo supply ramp from zero
alterparam supply_start=0
reset
save $startup_taps
tran 2n 5u 0 5n
write startup.raw
.endc
.end
