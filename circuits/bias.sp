* Bias generator

.subckt bias iref vb_lna vb_casc vb_buf vb_gm vb_lo vb_bleed ifs_ref amp_tail trim0 trim1 trim2 vdd vss

* constant-gm core
* gm of Mc1 is 1/Rc with the 4:1 ratio, so the stages it feeds follow 1/R of the same rppd as their loads
* 0.13 um near the main devices' current density, so the mains' gm holds over temperature too
XMc1 core_m core_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMc2 core_d core_n core_s vss sg13_lv_nmos w=8u l=0.13u ng=4
* cascodes on one gate move both vds together, and a short device's vds shift then cancels in the gm loop
* L = 2 um keeps the cascodes' own DIBL out of Mc2's vds
XMc4 core_n core_k core_m vss sg13_lv_nmos w=32u l=2u ng=4
XMc3 core_p core_k core_d vss sg13_lv_nmos w=32u l=2u ng=4
* about 2.5 kOhm, 47 uA at tt with the trim at step 4
XRc core_s vss vss rppd w=2u l=18.9u

* core cascode gate
* a quarter of the core current through a cascode unit on 26 kOhm puts Mc1 and Mc2 near 0.3 and 0.2 V
* of vds, the most that leaves the PMOS stack saturated at 1.08 V
XMpk core_k core_p vdd vdd sg13_lv_pmos w=40u l=0.5u ng=2
XMkd core_k core_k core_kr vss sg13_lv_nmos w=8u l=2u ng=1
XRk core_kr vss vss rppd w=0.5u l=48u

* trim
* 3 bits of conductance beside the core resistor, the least about 2.6% of the reset total (0.5 dB a step)
* each switch sits at vss and is sized with its resistor to keep its on-resistance under 1% of the branch
XRt0 core_s trs0 vss rppd w=0.5u l=158u
XMt0 trs0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XRt1 core_s trs1 vss rppd w=0.5u l=79u
XMt1 trs1 trim1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRt2 core_s trs2 vss rppd w=0.5u l=39.5u
XMt2 trs2 trim2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* PMOS mirror
* 20 um fingers near weak inversion, about 6 uA a finger
* every mirror device is cascoded from one gate, so all legs see the same vds and the ratios hold
* from 1.08 to 1.32 V
XMcp1 core_y core_p vdd vdd sg13_lv_pmos w=160u l=0.5u ng=8
XMcp2 core_z core_p vdd vdd sg13_lv_pmos w=160u l=0.5u ng=8
* cascodes 1.5 times the mirror width, about 4 uA a finger in every leg
XMcq1 core_p mirror_casc core_y vdd sg13_lv_pmos w=240u l=0.5u ng=12
XMcq2 core_n mirror_casc core_z vdd sg13_lv_pmos w=240u l=0.5u ng=12
* cascode gate about 0.62 V below vdd, leaving the mirrors about 0.2 V
* sized for XMcq2 over the core's diode at ss_hot_bcs, where the stack is shortest
XMpv mirror_casc mirror_casc vdd vdd sg13_lv_pmos w=8u l=2u ng=1
* 12.5 uA from iref, so the cascode gate is up before the core starts
XMn6 mirror_casc iref vss vss sg13_lv_nmos w=2u l=1u ng=1

* start-up
* a 2.5 uA sink from iref pulls the PMOS gate down, so the core cannot rest at zero current
XMstart core_p iref vss vss sg13_lv_nmos w=0.4u l=1u ng=1

* reference input
* 6.25 uA a PMOS finger of 12 um
XMn0 iref iref vss vss sg13_lv_nmos w=8u l=1u ng=4
XMn1 ref_p iref vss vss sg13_lv_nmos w=8u l=1u ng=4
XMp0 ref_p ref_p vdd vdd sg13_lv_pmos w=96u l=1u ng=8

* IF loop amplifier tail
* 50 uA of iref
XMn3 amp_tail iref vss vss sg13_lv_nmos w=8u l=1u ng=4
* IF drop reference
* half iref and half core current, and the core's share rises as the rppd loads fall, so the IF drop
* holds over the resistor corner
XMn2 ifs_ref iref vss vss sg13_lv_nmos w=2u l=1u ng=1
* a narrow copy of Mc1 under a copy of its cascode, about 12.6 uA at tt
XMn4 ifs_c core_n vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1
XMn5 ifs_ref core_k ifs_c vss sg13_lv_nmos w=8u l=2u ng=1

* LNA replica
* 1/40 of the input device under a 1/40 cascode, whose drain sets vb_lna at the main pair's drain voltage
XMpl lna_y core_p vdd vdd sg13_lv_pmos w=160u l=0.5u ng=8
XMql vb_lna mirror_casc lna_y vdd sg13_lv_pmos w=240u l=0.5u ng=12
XMrc vb_lna vb_casc lna_x vss sg13_lv_nmos w=4u l=0.13u ng=2
XMrl lna_x vb_lna vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* cascode gate
* one cascode unit on 12 kOhm puts both drains near 0.3 V
* this leg has no mirror cascode because its gate sits too high for one
XMpc vb_casc core_p vdd vdd sg13_lv_pmos w=80u l=0.5u ng=4
XMcd vb_casc vb_casc casc_s vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XRcd casc_s vss vss rppd w=0.5u l=23u

* buffer replica
* 1/54 of the common-source device
* four fingers of the core mirror, about 1.4 mA a side, which sets the gain ahead of the mixer
XMpb buf_y core_p vdd vdd sg13_lv_pmos w=80u l=0.5u ng=4
XMqb vb_buf mirror_casc buf_y vdd sg13_lv_pmos w=120u l=0.5u ng=6
* under a 1/54 cascode on vb_casc, so it sits at the main pair's drain voltage
XMrbc vb_buf vb_casc buf_x vss sg13_lv_nmos w=2u l=0.13u ng=1
XMrb buf_x vb_buf vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* transconductor replica
* 1/40 under quad units at the main quad's current density, which hold its drain at the tail voltage
XMpg gm_y core_p vdd vdd sg13_lv_pmos w=280u l=0.5u ng=14
XMqg vb_gm mirror_casc gm_y vdd sg13_lv_pmos w=420u l=0.5u ng=21
XMrq vb_gm vb_lo gm_x vss sg13_lv_nmos w=16u l=0.13u ng=8
XMrg gm_x vb_gm vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* quad gate
* one quad unit at the main quad's density, at 37.5 uA above 9.7 kOhm, puts the tail near 0.46 V
* with the LO on at tt
XMp4 lo_top ref_p vdd vdd sg13_lv_pmos w=72u l=1u ng=6
XMlo lo_top lo_top lo_src vss sg13_lv_nmos w=6u l=0.13u ng=3
XRt lo_src vss vss rppd w=0.5u l=18.7u
XRs lo_top vb_lo vss rppd w=0.5u l=19u

* bleed replica
* 1/40 of one side, where the quad units carry 7 units of iref whatever the transconductor current
* and the bleed takes the rest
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
