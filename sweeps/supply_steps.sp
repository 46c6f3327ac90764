* Ampvane chain under supply disturbance

.include benches/rx_bench.sp

* reset code 8
.param c0=0 c1=0 c2=0 c3=1

* supply disturbance at the source
.param step=0 step_time=60n step_edge=1n
.param ripple_slow=0 f_slow=1meg ripple_fast=0 f_fast=100meg ripple_start=40n
.param record=140n start=38n

* package copy
* The disturbance drives a copy of the package and its current is injected at vdd, because Vsup
* cannot take a second source in series without editing the shared bench. The package is linear,
* so this equals a source in series with Vsup, and the post checks the copy against Lsup and Rsup.
Vstep dist_a 0 pwl(0 0 {step_time} 0 {step_time+step_edge} {step})
Vslow dist_b dist_a sin(0 {ripple_slow} {f_slow} {ripple_start})
Vfast dist_c dist_b sin(0 {ripple_fast} {f_fast} {ripple_start})
Ldist dist_c dist_l 1n
Rdist dist_l dist_r 0.5
Vdist dist_r 0 0
Fdist 0 vdd Vdist 1

.tran 4p {record} {start} 4p

.control
set num_threads=1

* signal-path probes
shell python3 $ROOT/sweeps/supply_steps.py --saves supply_steps_saves.ngs
source supply_steps_saves.ngs

* chain and supply vectors
save v(if_p) v(if_n) v(vdd) v(xdut.xmix.gm_p) v(xdut.xmix.gm_n) i(vsup) i(vdist)
save @n.xdut.xload.xrl_p.nr1[ibody] @n.xdut.xload.xrl_n.nr1[ibody]
save @n.xdut.xload.xms_p.nsg13_lv_pmos[ids] @n.xdut.xload.xms_n.nsg13_lv_pmos[ids]
save $supply_probes

run
write supply_steps.raw
.endc
.end
