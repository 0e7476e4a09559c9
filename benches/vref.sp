* vref testbench: level, start, supply steps and power of the reference
* ---------------------------------------------------------------------------
* vref.sp               reference on the regulator and its fine DAC
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The reference has its own source, so its current is read alone. It
* and the regulator's source step together by +10 mV at 200 ns and back
* at 300 ns, then by -10 mV at 400 ns and back at 500 ns, each within
* 20 ps.

.param t_up = 200n
.param t_upend = 300n
.param t_dn = 400n
.param t_dnend = 500n
.param t_code = 560n
.param t_stop = 620n

Vdd     vdd     0  pwl(0 0 20p {vdd} {t_up} {vdd} {t_up+20p} {vdd+0.01} {t_upend} {vdd+0.01}
+                  {t_upend+20p} {vdd} {t_dn} {vdd} {t_dn+20p} {vdd-0.01} {t_dnend} {vdd-0.01} {t_dnend+20p} {vdd})
Vdda    vdda    0  pwl(0 0 20p {vdd} {t_up} {vdd} {t_up+20p} {vdd+0.01} {t_upend} {vdd+0.01}
+                  {t_upend+20p} {vdd} {t_dn} {vdd} {t_dn+20p} {vdd-0.01} {t_dnend} {vdd-0.01} {t_dnend+20p} {vdd})

* ---------------------------------------------------------------------------
* Enable and fine code from the logic
* ---------------------------------------------------------------------------
* Each from 100 ohm, the logic's output resistance, with a 30 ps edge and
* its wire. en rises at 10 ns. The code is 0 until 560 ns, so the whole
* DAC current flows through Rset, then steps to 255 and every sink moves
* onto vref.

Ven     en_drv   0  pulse(0 {vdd} 10n 30p 30p 1u 2u)
Ren     en_drv   en {100*res_spread}
Cwen    en       0      {1f*cap_spread*wire_scale}

Vcode   code_drv 0  pwl(0 0 {t_code} 0 {t_code+30p} {vdd})
Rcode7  code_drv fine7 {100*res_spread}
Rcode6  code_drv fine6 {100*res_spread}
Rcode5  code_drv fine5 {100*res_spread}
Rcode4  code_drv fine4 {100*res_spread}
Rcode3  code_drv fine3 {100*res_spread}
Rcode2  code_drv fine2 {100*res_spread}
Rcode1  code_drv fine1 {100*res_spread}
Rcode0  code_drv fine0 {100*res_spread}
Cwf7    fine7    0      {1f*cap_spread*wire_scale}
Cwf6    fine6    0      {1f*cap_spread*wire_scale}
Cwf5    fine5    0      {1f*cap_spread*wire_scale}
Cwf4    fine4    0      {1f*cap_spread*wire_scale}
Cwf3    fine3    0      {1f*cap_spread*wire_scale}
Cwf2    fine2    0      {1f*cap_spread*wire_scale}
Cwf1    fine1    0      {1f*cap_spread*wire_scale}
Cwf0    fine0    0      {1f*cap_spread*wire_scale}

* ---------------------------------------------------------------------------
* Block under test and its neighbours
* ---------------------------------------------------------------------------
* Vmeter reads the current that the regulator draws from vref.

Xbias   en vbp vdda 0 bias
Cwbp    vbp     0      {1f*cap_spread*wire_scale}

Xvref   en vref vdd 0 vref
Cwref   vref    0      {1f*cap_spread*wire_scale}
Vmeter  vref    vref_ldo 0

Xldo    en fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vref_ldo vbp vring vdda 0 ldo

* ---------------------------------------------------------------------------
* Ring load
* ---------------------------------------------------------------------------
* The ring's average load at the top band, as the regulator bench measures
* it at tt, the heaviest corner: 1.29 mA at 0.607 V and 148 fF

Rring   vring   0      {470*res_spread}
Cring   vring   0      {148f*cap_spread}
Cwring  vring   0      {1f*cap_spread*wire_scale}

.option method=trap
.control
set num_threads=1

* ---------------------------------------------------------------------------
* Start from all off, enable at 10 ns
* ---------------------------------------------------------------------------

* With a largest step of 20 ps the time step collapsed at ff, on the
* code edge and after the start. 10 ps carries every corner.

tran 5p 620n 0 10p uic
if time[length(time)-1] < 619.9e-9
  echo "error: vref transient stopped early"
  quit 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

meas tran vsup       avg v(vdd)       from=180n to=200n
let mid = 0.5*vsup
meas tran t_en       when v(en)=$&mid rise=1
meas tran vref_set   avg v(vref)      from=180n to=200n
meas tran vlow_set   avg v(xvref.vlow) from=180n to=200n
meas tran vflt_set   avg v(xvref.vflt) from=180n to=200n
meas tran idd_on     avg i(Vdd)       from=180n to=200n
meas tran iload      avg i(Vmeter)    from=180n to=200n
meas tran idd_off    avg i(Vdd)       from=5n   to=9n
meas tran vring_set  avg v(vring)     from=180n to=200n

* the filter's residual, which decays over its own time constant
let gain = vref_set/vflt_set
let vref_final = vref_set + gain*(vlow_set - vflt_set)

* start: last time outside 0.5 mV of the final value before the step
let before = time le 200n
let out = before * (abs(v(vref) - vref_final) gt 0.5e-3)
let start_ns = (vecmax(out*time) - t_en)*1e9

* settled levels at each supply
meas tran vref_up    avg v(vref)      from=280n to=300n
meas tran vref_mid   avg v(vref)      from=380n to=400n
meas tran vref_dn    avg v(vref)      from=480n to=500n
meas tran vref_back  avg v(vref)      from=540n to=560n

* moves 30 to 50 ns after each step, against the level before it
let w1 = (time ge 230n) * (time le 250n)
let w2 = (time ge 330n) * (time le 350n)
let w3 = (time ge 430n) * (time le 450n)
let w4 = (time ge 530n) * (time le 550n)
let m1 = vecmax(w1 * abs(v(vref) - vref_set))
let m2 = vecmax(w2 * abs(v(vref) - vref_up))
let m3 = vecmax(w3 * abs(v(vref) - vref_mid))
let m4 = vecmax(w4 * abs(v(vref) - vref_dn))
let step_mv = vecmax(vecmax(m1, m2), vecmax(m3, m4))*1e3

* largest move anywhere after the steps, for the record
let a1 = (time ge 200n) * (time le 560n)
let peak_step_mv = vecmax(a1 * abs(v(vref) - vref_set))*1e3

let dc_up = abs(vref_up - vref_set)/0.01
let dc_dn = abs(vref_dn - vref_mid)/0.01
let line_sens = vecmax(dc_up, dc_dn)

* code step from 0 to 255
let cw = time ge 560n
let code_peak_mv = vecmax(cw * abs(v(vref) - vref_back))*1e3
meas tran vref_code  avg v(vref)      from=610n to=620n
let code_dc_mv = abs(vref_code - vref_back)*1e3

let vref_v = vref_set
let vring_v = vring_set
let dac_ua = iload*1e6
let own_ua = (-idd_on - iload)*1e6
let power_uw = -idd_on*vsup*1e6
let off_nw = -idd_off*vsup*1e9
let filter_mv = (vflt_set - vlow_set)*1e3

echo "vref_v = $&vref_v"
echo "vring_v = $&vring_v"
echo "start_ns = $&start_ns"
echo "filter_mv = $&filter_mv"
echo "line_sens = $&line_sens"
echo "step_mv = $&step_mv"
echo "peak_step_mv = $&peak_step_mv"
echo "code_peak_mv = $&code_peak_mv"
echo "code_dc_mv = $&code_dc_mv"
echo "dac_ua = $&dac_ua"
echo "own_ua = $&own_ua"
echo "power_uw = $&power_uw"
echo "off_nw = $&off_nw"
.endc

.end
