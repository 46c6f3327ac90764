* Ampvane chain, 5.2 GHz at -40 dBm to a 700 MHz IF

.include benches/rx_bench.sp

* RF and LO frequencies, which the post reads from this line
.param f_rf=5.2g f_lo=4.5g

* RF source, 50 Ohm and 50 fF pad per side, -40 dBm available
Vrf_p rfs_p 0 sin(0 4.472m {f_rf})
Vrf_n rfs_n 0 sin(0 -4.472m {f_rf})
Rrf_p rfs_p rf_p 50
Rrf_n rfs_n rf_n 50
Cpad_p rf_p 0 50f
Cpad_n rf_n 0 50f

* LO source, 0 dBm available into 100 Ohm differential
Vlo_p los_p 0 sin(0 0.4472 {f_lo})
Vlo_n los_n 0 sin(0 -0.4472 {f_lo})
Rlo_p los_p lo_p 50
Rlo_n los_n lo_n 50

* reset code 8
.param c0=0 c1=0 c2=0 c3=1

.control
set num_threads=1
* quad current from the IF load resistors and sources, which carry nothing else at DC
save v(if_p) v(if_n) v(xdut.xmix.gm_p) v(xdut.xmix.gm_n) i(vsup) @n.xdut.xload.xrl_p.nr1[ibody] @n.xdut.xload.xrl_n.nr1[ibody]
save @n.xdut.xload.xms_p.nsg13_lv_pmos[ids] @n.xdut.xload.xms_n.nsg13_lv_pmos[ids]
* the IF common-mode loop settles after the LO starts, so the post reads the last 10 ns of 60
tran 4p 60n 0 4p
write chain.raw
.endc
.end
