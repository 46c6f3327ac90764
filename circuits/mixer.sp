* Mixer: core, LO termination, coupling caps and gate bias

.subckt mixer rf_p rf_n lo_p lo_n if_p if_n vb_gm vb_lo vb_bleed vdd vss

* LO termination
* 100 Ohm per side to vss, twice the matched value, lifts the LO at the quad gates by a third
* for 0.5 dB more conversion gain
XRt_p lo_p vss vss rppd w=5u l=1.65u
XRt_n lo_n vss vss rppd w=5u l=1.65u

* LO coupling and quad bias
* 2.4 pF against about 0.6 pF of quad gates per side, so most of the LO reaches them
XCl_p lo_p ql_p cap_cmim w=40u l=40u
XCl_n lo_n ql_n cap_cmim w=40u l=40u
XRl_p vb_lo ql_p vss rppd w=0.5u l=19u
XRl_n vb_lo ql_n vss rppd w=0.5u l=19u

* RF coupling and transconductor bias
XCr_p rf_p gm_p cap_cmim w=26u l=26u
XCr_n rf_n gm_n cap_cmim w=26u l=26u
XRr_p vb_gm gm_p vss rppd w=0.5u l=19u
XRr_n vb_gm gm_n vss rppd w=0.5u l=19u

* tail coil
* resonates the extracted tail capacitance at 5.2 GHz, so the RF current reaches the quad
XLt tail_p tail_n vss coil l=1.7n

Xcore gm_p gm_n ql_p ql_n if_p if_n tail_p tail_n vb_bleed vdd vss mixer_core
.ends mixer
