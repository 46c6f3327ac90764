* Ampvane headroom, vds over vdsat with the LO on and no RF

.include benches/rx_bench.sp

* RF port terminated, 50 Ohm and 50 fF pad per side
Rrf_p rf_p 0 50
Rrf_n rf_n 0 50
Cpad_p rf_p 0 50f
Cpad_n rf_n 0 50f

* LO source, 0 dBm available into 100 Ohm differential
Vlo_p los_p 0 sin(0 0.4472 4.5g)
Vlo_n los_n 0 sin(0 -0.4472 4.5g)
Rlo_p los_p lo_p 50
Rlo_n los_n lo_n 50

* reset code 8
.param c0=0 c1=0 c2=0 c3=1

.control
set num_threads=1

* the device list comes from circuits/*.sp, so it follows the schematic
shell python3 $ROOT/benches/headroom.py --saves headroom_saves.ngs
source headroom_saves.ngs
save $headroom_probes

* 5 ns of settling, then one LO period and a little more
tran 2p 5.3n 0 2p
write headroom.raw
.endc
.end
