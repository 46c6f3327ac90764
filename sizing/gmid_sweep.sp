gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos

* Tokens in angle brackets are filled in per corner by sizing/gmid.py

.lib cornerMOSlv.lib mos_<process>
.temp <temp>

.param length_um=0.13 vds=0.4 vsb=0

* Reference devices
* The source stays at 0 and the bulk moves by VSB, so VGS and VDS keep their meaning
Vdn dn 0 {vds}
Vgn gn 0 0
Vbn bn 0 {-vsb}
Xn dn gn 0 bn sg13_lv_nmos w=10u l={length_um*1u} ng=4

* PMOS bias mirrors the NMOS bias
Vdp dp 0 {-vds}
Egp gp 0 gn 0 -1
Vbp bp 0 {vsb}
Xp dp gp 0 bp sg13_lv_pmos w=10u l={length_um*1u} ng=4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

set vectors = ( @n.xn.nsg13_lv_nmos[ids] @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[gds] @n.xn.nsg13_lv_nmos[cgs] @n.xn.nsg13_lv_nmos[cgg] @n.xn.nsg13_lv_nmos[cgsol] @n.xn.nsg13_lv_nmos[cgdol] @n.xn.nsg13_lv_nmos[vds] @n.xn.nsg13_lv_nmos[vsb] @n.xn.nsg13_lv_nmos[l] @n.xn.nsg13_lv_nmos[w] @n.xp.nsg13_lv_pmos[ids] @n.xp.nsg13_lv_pmos[gm] @n.xp.nsg13_lv_pmos[gds] @n.xp.nsg13_lv_pmos[cgs] @n.xp.nsg13_lv_pmos[cgg] @n.xp.nsg13_lv_pmos[cgsol] @n.xp.nsg13_lv_pmos[cgdol] @n.xp.nsg13_lv_pmos[vds] @n.xp.nsg13_lv_pmos[vsb] @n.xp.nsg13_lv_pmos[l] @n.xp.nsg13_lv_pmos[w] )

foreach length <lengths>
  foreach drain <drain_voltages>
    foreach bulk <source_bulk_voltages>
      alterparam length_um=$length
      alterparam vds=$drain
      alterparam vsb=$bulk
      reset

      * Reset drops the save list, so save again after it
      save $vectors
      dc Vgn <vgs_min> <vgs_max> <vgs_step>
      wrdata sweep.txt $vectors
      destroy all
    end
  end
end
.endc

.end
