* Mirror bias generator from the 50 uA reference, with replica legs and the bleed replica stack

.subckt bias iref vb_lna vb_buf vb_gm vb_lo vb_bleed vdd vss

* reference input, 4 units of 12.5 uA
XMn0 iref iref vss vss sg13_lv_nmos w=8u l=1u ng=4
XMn1 pd iref vss vss sg13_lv_nmos w=8u l=1u ng=4
XMp0 pd pd vdd vdd sg13_lv_pmos w=8u l=1u ng=4

* PMOS mirror legs, one finger a unit
XMp1 vb_lna pd vdd vdd sg13_lv_pmos w=10u l=1u ng=5
XMp2 vb_buf pd vdd vdd sg13_lv_pmos w=6u l=1u ng=3
XMp3 vb_gm pd vdd vdd sg13_lv_pmos w=12u l=1u ng=6
XMp4 lo_top pd vdd vdd sg13_lv_pmos w=6u l=1u ng=3
XMp5 vb_bleed pd vdd vdd sg13_lv_pmos w=6u l=1u ng=3

* gate replicas, 1/40 of the main devices with the same finger
XMr_lna vb_lna vb_lna vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMr_buf vb_buf vb_buf vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMr_gm vb_gm vb_gm vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* quad gate bias
* one quad finger at 37.5 uA above 8 kOhm puts the tail node near 0.3 V
XMr_lo lo_top lo_top lo_src vss sg13_lv_nmos w=2u l=0.13u ng=1
XRt lo_src vss vss rppd w=0.5u l=18u
XRs lo_top vb_lo vss rppd w=0.5u l=19u

* bleed replica stack
* the quad unit's drain sets the bleed gate, so the quad current is 3 units of iref whatever the
* bleed and transconductor currents are, and the bleed takes the difference
XMs_gm tail_r vb_gm vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMs_b tail_r vb_bleed vdd vdd sg13_lv_pmos w=1.25u l=0.5u ng=1
XMs_q vb_bleed vb_lo tail_r vss sg13_lv_nmos w=2u l=0.13u ng=1

* decoupling
XCd1 vb_lna vss cap_cmim w=20u l=20u
XCd2 vb_buf vss cap_cmim w=20u l=20u
XCd3 vb_gm vss cap_cmim w=20u l=20u
XCd4 vb_lo vss cap_cmim w=20u l=20u
* bleed gate to vdd, so supply steps move gate and source together
XCd5 vb_bleed vdd cap_cmim w=20u l=20u
.ends bias
