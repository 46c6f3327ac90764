* Start-up taps of the small rx at its operating point, against its known sink currents
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/coil.sp
.include startup_netlist/rx.sp

Vsup vdd 0 1.2
Iref 0 iref 50u
Xdut iref if_p if_n vdd 0 rx

.control
set num_threads=1
source startup_saves.ngs
save $startup_taps
op
write startup_op.raw
.endc
.end
