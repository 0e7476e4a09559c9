* bias testbench: start-up, settling and output current of the bias generator
* ---------------------------------------------------------------------------
* bias.sp               bias generator start-up and mirror current
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The block, the logic cells and the DCO mirror each have their own source,
* so the block's power is read alone. Every run starts from zero (uic)
* behind these ramps, because at ss and -40 C the transient crawled for
* minutes from the operating point that gmin stepping found.

Vdd     vdd     0      pwl(0 0 20p {vdd})
Vlogic  vlogic  0      pwl(0 0 20p {vdd})
Vdco    vdco    0      pwl(0 0 20p {vdd})

* ---------------------------------------------------------------------------
* Enable through a logic cell
* ---------------------------------------------------------------------------

* from 100 ohm, the logic's output resistance
Ven     en_drv  0      pulse(0 {vdd} 10n 30p 30p 1u 2u)
Ren     en_drv  en_src {100*res_spread}
Cwsrc   en_src  0      {0.15f*cap_spread*wire_scale}
Xenbuf  0 vlogic en_src en BUFx2_ASAP7_75t_R
Cwen    en      0      {1f*cap_spread*wire_scale}

* ---------------------------------------------------------------------------
* Block under test
* ---------------------------------------------------------------------------

Xbias   en vbp vdd 0 bias
Cwbp    vbp     0      {1f*cap_spread*wire_scale}

* ---------------------------------------------------------------------------
* DCO mirror load
* ---------------------------------------------------------------------------
* Ten four-fin devices stand for the DAC mirror and Nmir shows the copied
* current. All are in saturation.

Nload1  dload   vbp    vdco  vdco  pmos_rvt L=40n nfin=4
Nload2  dload   vbp    vdco  vdco  pmos_rvt L=40n nfin=4
Nload3  dload   vbp    vdco  vdco  pmos_rvt L=40n nfin=4
Nload4  dload   vbp    vdco  vdco  pmos_rvt L=40n nfin=4
Nload5  dload   vbp    vdco  vdco  pmos_rvt L=40n nfin=4
Nload6  dload   vbp    vdco  vdco  pmos_rvt L=40n nfin=4
Nload7  dload   vbp    vdco  vdco  pmos_rvt L=40n nfin=4
Nload8  dload   vbp    vdco  vdco  pmos_rvt L=40n nfin=4
Nload9  dload   vbp    vdco  vdco  pmos_rvt L=40n nfin=4
Nload10 dload   vbp    vdco  vdco  pmos_rvt L=40n nfin=4
Nmir    dmir    vbp    vdco  vdco  pmos_rvt L=40n nfin=4
Vload   dload   0      0.35
Vmir    dmir    0      0.35

* ---------------------------------------------------------------------------
* Reference current probe
* ---------------------------------------------------------------------------
* A copy of the 20-fin output diode sits at the same gate and drain voltage
* through unity buffers, so it carries the diode current without loading vbp.

Egate   rgate   0      vbp 0 1
Edrain  rdrain  0      vbp 0 1
Nprobe  rdrain  rgate  vdco  vdco  pmos_rvt L=40n nfin=20

.option method=trap
.control
set num_threads=1

* ---------------------------------------------------------------------------
* Start from all off, enable at 10 ns
* ---------------------------------------------------------------------------
* Every node starts at zero with en low, so the start-up path alone must
* bring the core up.

tran 5p 130n 0 5p uic
if time[length(time)-1] < 129.9e-9
  echo "error: bias transient stopped early"
  quit 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

meas tran vsup       avg v(vdd)        from=110n to=130n
let mid = 0.5*vsup
meas tran vbp_final  avg v(vbp)        from=120n to=130n
meas tran iref       avg i(Edrain)     from=120n to=130n
meas tran imir       avg i(Vmir)       from=120n to=130n
meas tran idd_on     avg i(Vdd)        from=110n to=130n
meas tran idd_off    avg i(Vdd)        from=5n   to=9n
meas tran t_en       when v(en)=$&mid  rise=1

let band  = 0.01*vbp_final
let out   = abs(v(vbp) - vbp_final) gt band
let late  = vecmax(out*time)
let settle_ns = (late - t_en)*1e9
let i_ref_ua = iref*1e6
let i_mirror_ua = imir*1e6/4
let power_uw = -idd_on*vsup*1e6
let off_nw = -idd_off*vsup*1e9
let startup_ok = (i_ref_ua gt 10) * (i_ref_ua lt 40) * (settle_ns lt 100)

echo "i_ref_ua = $&i_ref_ua"
echo "i_mirror_ua = $&i_mirror_ua"
echo "settle_ns = $&settle_ns"
echo "power_uw = $&power_uw"
echo "off_nw = $&off_nw"
echo "startup_ok = $&startup_ok"
echo "vbp_v = $&vbp_final"

if startup_ok = 0
  echo "error: the bias current is outside 10 to 40 uA or settles after 100 ns"
  quit 1
end
.endc

.end
