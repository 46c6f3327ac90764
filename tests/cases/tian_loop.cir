* Controlled-source loop broken between a loaded driver and a loaded input, probed as the IF loop bench probes

* amplifier gm*r1*k with poles at r1*c1 and r2*c2, driver output resistance ro
.param gm=1m r1=100k c1=1.59p r2=1k c2=0.53p k=1 ro=5k rf=10k cf=100f cr=200f

* forward side of the break
Rf ifs_gate 0 {rf}
Cf ifs_gate 0 {cf}

* inverting amplifier, two poles
G1 n1 0 ifs_gate 0 {gm}
R1 n1 0 {r1}
C1 n1 0 {c1}
E2 n2a 0 n1 0 1
R2 n2a n2 {r2}
C2 n2 0 {c2}

* driver, return side of the break
E3 drive 0 n2 0 {k}
Ro drive cm_out {ro}
Cr cm_out 0 {cr}

* probe
Vz ifs_gate cm_out dc 0 ac 1
Iz 0 ifs_gate dc 0 ac 0

.control
set num_threads=1
set appendwrite
ac dec 20 100k 20g
write tian_loop.raw v(ifs_gate) v(cm_out)
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 20 100k 20g
write tian_loop.raw i(vz)
.endc
.end
