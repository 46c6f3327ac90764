* Ampvane chain, 5.2 GHz at -40 dBm to a 700 MHz IF

.include benches/rx_bench.sp

* reset code 8
.param c0=0 c1=0 c2=0 c3=1

.control
set num_threads=1
* IF and quad current probes
save v(if_p) v(if_n) v(xdut.xmix.gm_p) v(xdut.xmix.gm_n) i(vsup) @n.xdut.xload.xrl_p.nr1[ibody] @n.xdut.xload.xrl_n.nr1[ibody]
save @n.xdut.xload.xms_p.nsg13_lv_pmos[ids] @n.xdut.xload.xms_n.nsg13_lv_pmos[ids]
* The post reads only the last 10 ns of 60, because the IF common-mode loop settles after the LO starts.
tran 4p 60n 0 4p
write chain.raw
.endc
.end
