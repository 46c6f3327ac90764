* Chain stand-in: the kit's rppd and PMOS sources as IF load, known tones at the gates and the IF
.lib cornerRES.lib res_typ
.lib cornerMOSlv.lib mos_tt

.subckt load if_p if_n vdd vss
XRl_p vdd if_p vss rppd w=10u l=9.5u
XRl_n vdd if_n vss rppd w=10u l=9.5u
Vgate gate vss 0.62
XMs_p if_p gate vdd vdd sg13_lv_pmos w=300u l=0.2u ng=60
XMs_n if_n gate vdd vdd sg13_lv_pmos w=300u l=0.2u ng=60
.ends load

* gates 20 mV differential at 5.2 GHz, IF 100 mV differential at 700 MHz, each
* with the other's frequency beside it so a wrong bin shows
.subckt mix if_p if_n vss
Vg_p gm_p gl_p sin(0.5 10m 5.2g)
Vgl_p gl_p vss sin(0 3m 700meg)
Vg_n gm_n gl_n sin(0.5 -10m 5.2g)
Vgl_n gl_n vss sin(0 -3m 700meg)
Vq_p if_p ql_p sin(0.55 50m 700meg)
Vql_p ql_p vss sin(0 8m 5.2g)
Vq_n if_n ql_n sin(0.65 -50m 700meg)
Vql_n ql_n vss sin(0 -8m 5.2g)
.ends mix

.subckt dut if_p if_n vdd vss
Xmix if_p if_n vss mix
Xload if_p if_n vdd vss load
.ends dut

Vsup vdd 0 1.2
Xdut if_p if_n vdd 0 dut

.control
set num_threads=1
save v(if_p) v(if_n) v(xdut.xmix.gm_p) v(xdut.xmix.gm_n) i(vsup) @n.xdut.xload.xrl_p.nr1[ibody] @n.xdut.xload.xrl_n.nr1[ibody] @n.xdut.xload.xms_p.nsg13_lv_pmos[ids] @n.xdut.xload.xms_n.nsg13_lv_pmos[ids] i(v.xdut.xmix.vq_p) i(v.xdut.xmix.vq_n)
tran 4p 20n 0 4p
write chain.raw
.endc
.end
