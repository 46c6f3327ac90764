* Bias generator

.subckt bias iref vb_lna vb_casc vb_buf vb_gm vb_lo vb_bleed ifs_ref amp_tail trim0 trim1 trim2 vdd vss

* constant-gm core
* gm of Mc1 is 1/Rc with the 4:1 ratio, so the stages it feeds follow 1/R of the same rppd as their loads
* L = 2 um keeps the core near square law over the MOS corners
XMc1 core_n core_n vss vss sg13_lv_nmos w=10u l=2u ng=2
XMc2 core_p core_n core_s vss sg13_lv_nmos w=40u l=2u ng=8
XRc core_s vss vss rppd w=2u l=22.1u
* trim, 3 bits of conductance beside the core resistor, each about 2% of the reset total (0.5 dB a step)
* the switch sits at vss under its resistor, so its on-resistance is under 1% of the branch
XRt0 core_s trs0 vss rppd w=0.5u l=240u
XMt0 trs0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XRt1 core_s trs1 vss rppd w=0.5u l=120u
XMt1 trs1 trim1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XRt2 core_s trs2 vss rppd w=0.5u l=60u
XMt2 trs2 trim2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* 10 um PMOS fingers run near weak inversion, so every leg stays saturated at 1.08 V
XMcp1 core_p core_p vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XMcp2 core_n core_p vdd vdd sg13_lv_pmos w=80u l=1u ng=8

* start-up
* a 2.5 uA sink from iref pulls the PMOS gate down, so the core cannot rest at zero current
XMstart core_p iref vss vss sg13_lv_nmos w=0.4u l=1u ng=1

* reference input, 6.25 uA a PMOS finger of 12 um
XMn0 iref iref vss vss sg13_lv_nmos w=8u l=1u ng=4
XMn1 ref_p iref vss vss sg13_lv_nmos w=8u l=1u ng=4
XMp0 ref_p ref_p vdd vdd sg13_lv_pmos w=96u l=1u ng=8

* IF loop: the error amplifier's tail, 50 uA of iref
XMn3 amp_tail iref vss vss sg13_lv_nmos w=8u l=1u ng=4
* IF loop: the drop reference, half iref and half core current
* the core's share rises as the rppd loads fall, so the IF drop holds over the resistor corner
XMn2 ifs_ref iref vss vss sg13_lv_nmos w=2u l=1u ng=1
XMn4 ifs_ref core_n vss vss sg13_lv_nmos w=2.5u l=2u ng=1

* LNA replica, 1/40 of the input device under a 1/40 cascode
* the cascode's drain sets vb_lna, so the replica sits at the main pair's drain voltage
XMpl vb_lna core_p vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XMrc vb_lna vb_casc lna_x vss sg13_lv_nmos w=4u l=0.13u ng=2
XMrl lna_x vb_lna vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* cascode gate, one cascode unit on 12 kOhm, puts both drains near 0.3 V
XMpc vb_casc core_p vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMcd vb_casc vb_casc casc_s vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XRcd casc_s vss vss rppd w=0.5u l=23u

* buffer replica, 1/40 of the common-source device
* four fingers of the core mirror, about 1.45 mA a side, which sets the gain ahead of the mixer
XMpb vb_buf core_p vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMrb vb_buf vb_buf vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* transconductor replica, 1/40 under quad units at the main quad's current density
* the quad units hold the replica's drain at the tail voltage
XMpg vb_gm core_p vdd vdd sg13_lv_pmos w=140u l=1u ng=14
XMrq vb_gm vb_lo gm_x vss sg13_lv_nmos w=16u l=0.13u ng=8
XMrg gm_x vb_gm vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* quad gate
* one quad unit at the main quad's density, at 37.5 uA above 9.7 kOhm, puts the tail near 0.46 V
* with the LO on at tt
XMp4 lo_top ref_p vdd vdd sg13_lv_pmos w=72u l=1u ng=6
XMlo lo_top lo_top lo_src vss sg13_lv_nmos w=6u l=0.13u ng=3
XRt lo_src vss vss rppd w=0.5u l=18.7u
XRs lo_top vb_lo vss rppd w=0.5u l=19u

* bleed replica stack, 1/40 of one side
* the quad units carry 7 units of iref whatever the transconductor current, and the bleed takes the rest
* XMp5 gives 9 units, 2 of them for the level shift below
XMsg bleed_t vb_gm vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMsb bleed_t vb_bleed vdd vdd sg13_lv_pmos w=3u l=0.35u ng=2
XMsq bleed_z vb_lo bleed_t vss sg13_lv_nmos w=8u l=0.13u ng=4
XMp5 bleed_z ref_p vdd vdd sg13_lv_pmos w=108u l=1u ng=9
* 12.5 uA through 24 kOhm sets the bleed gate 0.3 V below bleed_z, so the quad units stay saturated
XRsh bleed_z vb_bleed vss rppd w=0.5u l=46u
XMsh vb_bleed iref vss vss sg13_lv_nmos w=2u l=1u ng=1

* decoupling
XCd1 vb_lna vss cap_cmim w=20u l=20u
XCd2 vb_buf vss cap_cmim w=20u l=20u
XCd3 vb_gm vss cap_cmim w=20u l=20u
XCd4 vb_lo vss cap_cmim w=20u l=20u
* bleed gate to vdd, so supply steps move gate and source together
XCd5 vb_bleed vdd cap_cmim w=20u l=20u
* cascode gates are an RF ground
XCd6 vb_casc vss cap_cmim w=40u l=40u
.ends bias
