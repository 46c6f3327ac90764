* Ampvane receive front end, I path

.subckt rx rf_p rf_n lo_p lo_n if_p if_n iref code0 code1 code2 code3 trim0 trim1 trim2 vdd vss

Xlna rf_p rf_n tank_p tank_n vb_lna vb_casc vdd vss lna
Xbank tank_p tank_n code0 code1 code2 code3 vdd vss capbank
Xbuf tank_p tank_n buf_p buf_n vb_buf vb_casc vdd vss buffer
Xmix buf_p buf_n lo_p lo_n if_p if_n vb_gm vb_lo vb_bleed vdd vss mixer
Xload if_p if_n vb_ifs vb_ifs ifs_ref ifs_tail vdd vss if_load
Xbias iref vb_lna vb_casc vb_buf vb_gm vb_lo vb_bleed ifs_ref ifs_tail trim0 trim1 trim2 vdd vss bias

* supply decoupling
* two 70 um squares, the second damped by about 9 Ohm, near sqrt(L/C) of the 1 nH package and 15 pF
* the undamped resonance near 1.3 GHz pulls the LNA's common-mode mu below 1
XCdec1 vdd vss cap_cmim w=70u l=70u
XCdec2 vdd dec_damp cap_cmim w=70u l=70u
XRdamp dec_damp vss vss rsil w=10u l=13u

* wire load estimates
Cw_tank_p tank_p vss 10f
Cw_tank_n tank_n vss 10f
Cw_buf_p buf_p vss 15f
Cw_buf_n buf_n vss 15f
Cw_lo_p lo_p vss 20f
Cw_lo_n lo_n vss 20f
.ends rx
