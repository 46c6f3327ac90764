* RF and LO sources of the benches

* RF source, 50 Ohm
* Note that rf_source=3 leaves the port to the deck's own sources.
.param rf_source=1 f_rf=5.2g rf_delay=0 rf_tones=1 rf_emf=0 rf_emf2=0 f_rf2=5.22g
.if (rf_source == 0)
* port terminated
Rrf_p rf_p 0 50
Rrf_n rf_n 0 50
.elseif (rf_source == 1)
.if (rf_tones == 2)
* two tones in series
Vrf_p rfs_p rfm_p dc 0 ac 0.5 sin(0 {rf_emf} {f_rf} {rf_delay})
Vrf2_p rfm_p 0 sin(0 {rf_emf2} {f_rf2} {rf_delay})
Vrf_n rfs_n rfm_n dc 0 ac 0.5 180 sin(0 {-rf_emf} {f_rf} {rf_delay})
Vrf2_n rfm_n 0 sin(0 {-rf_emf2} {f_rf2} {rf_delay})
.else
* 4.472 mV tone (-40 dBm)
* The single tone's and the LO's amplitudes are written out, because ngspice reads a value substituted
* from a parameter up to one ulp away from the same value written out, and the model fits follow that.
Vrf_p rfs_p 0 dc 0 ac 0.5 sin(0 4.472m {f_rf} {rf_delay})
Vrf_n rfs_n 0 dc 0 ac 0.5 180 sin(0 -4.472m {f_rf} {rf_delay})
.endif
Rrf_p rfs_p rf_p 50
Rrf_n rfs_n rf_n 50
.elseif (rf_source == 2)
* EMF through an ideal balun
* The source resistors are noiseless, so a noise post can refer its figure to a 290 K source at every corner.
Vemf emf 0 dc 0 ac 1
Erf_p rfs_p 0 emf 0 0.5
Erf_n rfs_n 0 emf 0 -0.5
Rrf_p rfs_p rf_p 50 noisy=0
Rrf_n rfs_n rf_n 50 noisy=0
.endif

* LO source (0.4472 V peak per side, 0 dBm into 100 Ohm differential)
.param lo_on=1 f_lo=4.5g lo_delay=0 lo_offset_db=0
.if (lo_on == 1)
.if (lo_offset_db == 0)
Vlo_p los_p 0 sin(0 0.4472 {f_lo} {lo_delay})
Vlo_n los_n 0 sin(0 -0.4472 {f_lo} {lo_delay})
.else
* LO level offset in dB, for the error budget's LO term
Vlo_p los_p 0 sin(0 {0.4472*pwr(10,lo_offset_db/20)} {f_lo} {lo_delay})
Vlo_n los_n 0 sin(0 {-0.4472*pwr(10,lo_offset_db/20)} {f_lo} {lo_delay})
.endif
Rlo_p los_p lo_p 50
Rlo_n los_n lo_n 50
.else
* port terminated
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50
.endif
