* Small rx with every stage of the start-up bench and an IF load held by its common-mode loop

.subckt rx iref if_p if_n vdd vss
Xlna tank_p tank_n vdd vss lna
Xbuf buf vdd vss buffer
Xmix if_p if_n vdd vss mixer
Xload if_p if_n vb_ifs vb_ifs ifs_ref ifs_tail vdd vss if_load
Xbias iref ifs_ref ifs_tail vdd vss bias
XCdec1 vdd vss cap_cmim w=20u l=20u
Cw tank_p vss 10f
.ends rx

* 1.8 mA, the loads drawn each way round
.subckt lna out_p out_n vdd vss
XRq_p out_p vdd vss rppd w=4u l=9.8u
XRq_n vdd out_n vss rppd w=4u l=9.8u
XLd_p out_p vdd vss coil l=1n
Ip out_p vss 1m
In out_n vss 0.8m
.ends lna

* 0.6 mA through a plain resistor and a follower
.subckt buffer out vdd vss
Rl vdd out 500
XMf vdd vdd out vss sg13_lv_nmos w=2u l=0.13u
Iout out vss 0.6m
.ends buffer

* 4.7 mA, 3.5 of them the quad's
* XRb matches no stage, so a walk into the mixer stops the post
.subckt mixer if_p if_n vdd vss
Iq_p if_p vss 2m
Iq_n if_n vss 1.5m
Ibleed vdd vss 1m
XRb vdd bleed vss rppd w=1u l=10u
Ib bleed vss 0.2m
.ends mixer

.subckt if_load if_p if_n cm_out ifs_gate ifs_ref amp_tail vdd vss
XRl_p vdd if_p vss rppd w=10u l=9.5u
XRl_n vdd if_n vss rppd w=10u l=9.5u
XMs_p if_p ifs_gate vdd vdd sg13_lv_pmos w=300u l=0.2u ng=60
XMs_n if_n ifs_gate vdd vdd sg13_lv_pmos w=300u l=0.2u ng=60
XRs_p if_p cm vss rppd w=0.5u l=39u
XRs_n if_n cm vss rppd w=0.5u l=39u
XRref vdd ifs_ref vss rppd w=0.5u l=20u
XMa1 amp_d cm amp_tail vss sg13_lv_nmos w=4u l=1u ng=2
XMa2 cm_out ifs_ref amp_tail vss sg13_lv_nmos w=4u l=1u ng=2
XMa3 amp_d amp_d vdd vdd sg13_lv_pmos w=20u l=1u ng=4
XMa4 cm_out amp_d vdd vdd sg13_lv_pmos w=20u l=1u ng=4
XCc ifs_gate vdd cap_cmim w=45u l=45u
.ends if_load

* 0.1 mA from vdd, and 25 uA sinks for the loop's reference and tail
.subckt bias iref ifs_ref amp_tail vdd vss
Rin iref vss 10k
XMp0 ref_p ref_p vdd vdd sg13_lv_pmos w=10u l=1u
Iref_p ref_p vss 100u
Iifs ifs_ref vss 25u
Itail amp_tail vss 25u
.ends bias
