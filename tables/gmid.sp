Ikadro gm/ID sweep
*-------------------------------------------------------------------------------
* gmid.sp
* Single-fin operating-point sweeps for the gm/ID table
*-------------------------------------------------------------------------------

* make_tables.py writes corner.inc beside this deck in the build folder, with
* the corner's model card, .temp and .param vdd.
.include corner.inc

* The supply is copied into a vector because .control cannot read a .param.
.csparam supply={vdd}

*-------------------------------------------------------------------------------
* Bias
*-------------------------------------------------------------------------------
Vdd   vdd    0  {vdd}
Vgate gate   0  0
Vdrn  drain  0  {vdd/2}

* PMOS gate and drain mirrored about vdd
Egp   pgate  0  vdd gate  1
Edp   pdrain 0  vdd drain 1

*-------------------------------------------------------------------------------
* Devices, one fin each
*-------------------------------------------------------------------------------
Nn_rvt_20  drain  gate  0    0    nmos_rvt  L=20n  nfin=1
Nn_rvt_40  drain  gate  0    0    nmos_rvt  L=40n  nfin=1
Nn_lvt_20  drain  gate  0    0    nmos_lvt  L=20n  nfin=1
Nn_lvt_40  drain  gate  0    0    nmos_lvt  L=40n  nfin=1
Np_rvt_20  pdrain pgate vdd  vdd  pmos_rvt  L=20n  nfin=1
Np_rvt_40  pdrain pgate vdd  vdd  pmos_rvt  L=40n  nfin=1
Np_lvt_20  pdrain pgate vdd  vdd  pmos_lvt  L=20n  nfin=1
Np_lvt_40  pdrain pgate vdd  vdd  pmos_lvt  L=40n  nfin=1

* Operating-point values read from the OSDI instances
.save @nn_rvt_20[ids] @nn_rvt_20[gm] @nn_rvt_20[gds] @nn_rvt_20[cgg]
.save @nn_rvt_40[ids] @nn_rvt_40[gm] @nn_rvt_40[gds] @nn_rvt_40[cgg]
.save @nn_lvt_20[ids] @nn_lvt_20[gm] @nn_lvt_20[gds] @nn_lvt_20[cgg]
.save @nn_lvt_40[ids] @nn_lvt_40[gm] @nn_lvt_40[gds] @nn_lvt_40[cgg]
.save @np_rvt_20[ids] @np_rvt_20[gm] @np_rvt_20[gds] @np_rvt_20[cgg]
.save @np_rvt_40[ids] @np_rvt_40[gm] @np_rvt_40[gds] @np_rvt_40[cgg]
.save @np_lvt_20[ids] @np_lvt_20[gm] @np_lvt_20[gds] @np_lvt_20[cgg]
.save @np_lvt_40[ids] @np_lvt_40[gm] @np_lvt_40[gds] @np_lvt_40[cgg]

*-------------------------------------------------------------------------------
* Sweeps
*-------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

set top = "$&supply"

* VDS at half supply, then at full supply
dc Vgate 0 $top 5m
wrdata sweep_half.txt all

alter Vdrn dc=$top
dc Vgate 0 $top 5m
wrdata sweep_full.txt all

echo sweep complete
.endc

.end
