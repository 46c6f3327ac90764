* Ampvane headroom, vds over vdsat

.include benches/rx_bench.sp

* two tones or none
.param tones=0 pin_dbm=-38 record=40n start=0
.param emf_side={0.5*sqrt(0.8*pow(10,pin_dbm/10))*tones}
.param rf_tones=2 rf_emf={emf_side} rf_emf2={emf_side}

* reset code 8
.param c0=0 c1=0 c2=0 c3=1

* The record is written from start on, because every finger of the mixer core adds two vectors.
.tran 2p {record} {start} 2p

.control
set num_threads=1

* device lists from the cells
shell python3 $ROOT/sweeps/headroom.py --saves headroom_saves.ngs
source headroom_saves.ngs

* probe lists
save v(if_p) v(if_n)
save $headroom_probes1
save $headroom_probes2
save $headroom_probes3
save $headroom_probes4
save $headroom_probes5
save $headroom_probes6

run
write headroom.raw
.endc
.end
