* outbuf testbench: edges, delay, duty cycle, power and enable of the output buffer
* ---------------------------------------------------------------------------
* outbuf.sp             output buffer at 4 GHz into the SoC root
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The buffer has its own source, so the power read includes its load but
* not the cells that drive it. The kit cells' capacitor-only nets defeat the
* operating point once the sweep is in, so the run starts with uic behind a
* 20 ps supply ramp.

Vdd     vdd      0  pwl(0 0 20p {vdd})
Vlogic  vlogic   0  pwl(0 0 20p {vdd})

* ---------------------------------------------------------------------------
* Clock in through a phase buffer
* ---------------------------------------------------------------------------
* 4 GHz with 30 ps edges. The first rising edge at the buffer input is
* centred at 115 ps.

Vclk    clk_src  0  pulse(0 {vdd} 100p 30p 30p 95p 250p)
Xphase  0 vlogic clk_src in BUFx2_ASAP7_75t_R
Cwin    in       0  {0.5f*cap_spread*wire_scale}

* ---------------------------------------------------------------------------
* Enable through a logic cell
* ---------------------------------------------------------------------------
* en falls at 3.1 ns, so the gated state follows the running one.

Ven     en_src   0  pulse({vdd} 0 3.1n 30p 30p 1u 2u)
Xenbuf  0 vlogic en_src en BUFx2_ASAP7_75t_R
Cwen    en       0  {1f*cap_spread*wire_scale}

* ---------------------------------------------------------------------------
* DCO enable through a logic cell
* ---------------------------------------------------------------------------
* run rises before the clock starts, as dco_en does on the chip.

Vrun    run_src  0  pwl(0 0 40p 0 64p {vdd})
Xrunbuf 0 vlogic run_src run BUFx2_ASAP7_75t_R
Cwrun   run      0  {1f*cap_spread*wire_scale}

* ---------------------------------------------------------------------------
* Buffer under test and the SoC clock root
* ---------------------------------------------------------------------------

Xout    in en run out vdd 0 outbuf
Cpin    out      0  {20f*cap_spread}
Cwout   out      0  {5f*cap_spread*wire_scale}

* ---------------------------------------------------------------------------
* Enable sweep
* ---------------------------------------------------------------------------
* Eight more buffers, each with its own phase buffer and enable cell, take
* out_en at 32 alignments both ways. They run from vsweep, so the power
* figures above hold the main buffer alone. Each enable source is a logic
* output of 100 Ohm with 24 ps edges, enabled on cycles 2, 6, 10 and 14 and
* disabled on cycles 4, 8, 12 and 16. The offsets below are taken from the
* rising edge of clk_src (ps), which is 125 ps ahead of its falling edge.
*
*   copy   enable offsets         disable offsets
*   1      -8    3  125   65       2  124   45  230
*   2      -5    5  126   85     130  165   -1  120
*   3      -3    8  127  105      -5    5  126   85
*   4      -2  117  128  145     123   25  205    1
*   5      -1  120  130  165     145   -2  117  128
*   6       0  122  133  185       3  125   65   -8
*   7       1  123   25  205     133  185    0  122
*   8       2  124   45  230      -3    8  127  105

Vsweep  vsweep   0  pwl(0 0 20p {vdd})

Xclk1   0 vlogic clk_src in1 BUFx2_ASAP7_75t_R
Xclk2   0 vlogic clk_src in2 BUFx2_ASAP7_75t_R
Xclk3   0 vlogic clk_src in3 BUFx2_ASAP7_75t_R
Xclk4   0 vlogic clk_src in4 BUFx2_ASAP7_75t_R
Xclk5   0 vlogic clk_src in5 BUFx2_ASAP7_75t_R
Xclk6   0 vlogic clk_src in6 BUFx2_ASAP7_75t_R
Xclk7   0 vlogic clk_src in7 BUFx2_ASAP7_75t_R
Xclk8   0 vlogic clk_src in8 BUFx2_ASAP7_75t_R
Cwin1   in1      0  {0.5f*cap_spread*wire_scale}
Cwin2   in2      0  {0.5f*cap_spread*wire_scale}
Cwin3   in3      0  {0.5f*cap_spread*wire_scale}
Cwin4   in4      0  {0.5f*cap_spread*wire_scale}
Cwin5   in5      0  {0.5f*cap_spread*wire_scale}
Cwin6   in6      0  {0.5f*cap_spread*wire_scale}
Cwin7   in7      0  {0.5f*cap_spread*wire_scale}
Cwin8   in8      0  {0.5f*cap_spread*wire_scale}

Ven1    en_src1  0  pwl(0 0 595p 0 619p {vdd} 1105p {vdd} 1129p 0 1606p 0 1630p {vdd} 2227p {vdd} 2251p 0
+                       2728p 0 2752p {vdd} 3148p {vdd} 3172p 0 3668p 0 3692p {vdd} 4333p {vdd} 4357p 0)
Ven2    en_src2  0  pwl(0 0 598p 0 622p {vdd} 1233p {vdd} 1257p 0 1608p 0 1632p {vdd} 2268p {vdd} 2292p 0
+                       2729p 0 2753p {vdd} 3102p {vdd} 3126p 0 3688p 0 3712p {vdd} 4223p {vdd} 4247p 0)
Ven3    en_src3  0  pwl(0 0 600p 0 624p {vdd} 1098p {vdd} 1122p 0 1611p 0 1635p {vdd} 2108p {vdd} 2132p 0
+                       2730p 0 2754p {vdd} 3229p {vdd} 3253p 0 3708p 0 3732p {vdd} 4188p {vdd} 4212p 0)
Ven4    en_src4  0  pwl(0 0 601p 0 625p {vdd} 1226p {vdd} 1250p 0 1720p 0 1744p {vdd} 2128p {vdd} 2152p 0
+                       2731p 0 2755p {vdd} 3308p {vdd} 3332p 0 3748p 0 3772p {vdd} 4104p {vdd} 4128p 0)
Ven5    en_src5  0  pwl(0 0 602p 0 626p {vdd} 1248p {vdd} 1272p 0 1723p 0 1747p {vdd} 2101p {vdd} 2125p 0
+                       2733p 0 2757p {vdd} 3220p {vdd} 3244p 0 3768p 0 3792p {vdd} 4231p {vdd} 4255p 0)
Ven6    en_src6  0  pwl(0 0 603p 0 627p {vdd} 1106p {vdd} 1130p 0 1725p 0 1749p {vdd} 2228p {vdd} 2252p 0
+                       2736p 0 2760p {vdd} 3168p {vdd} 3192p 0 3788p 0 3812p {vdd} 4095p {vdd} 4119p 0)
Ven7    en_src7  0  pwl(0 0 604p 0 628p {vdd} 1236p {vdd} 1260p 0 1726p 0 1750p {vdd} 2288p {vdd} 2312p 0
+                       2628p 0 2652p {vdd} 3103p {vdd} 3127p 0 3808p 0 3832p {vdd} 4225p {vdd} 4249p 0)
Ven8    en_src8  0  pwl(0 0 605p 0 629p {vdd} 1100p {vdd} 1124p 0 1727p 0 1751p {vdd} 2111p {vdd} 2135p 0
+                       2648p 0 2672p {vdd} 3230p {vdd} 3254p 0 3833p 0 3857p {vdd} 4208p {vdd} 4232p 0)
Ren1    en_src1  en_drv1  {100*res_spread}
Ren2    en_src2  en_drv2  {100*res_spread}
Ren3    en_src3  en_drv3  {100*res_spread}
Ren4    en_src4  en_drv4  {100*res_spread}
Ren5    en_src5  en_drv5  {100*res_spread}
Ren6    en_src6  en_drv6  {100*res_spread}
Ren7    en_src7  en_drv7  {100*res_spread}
Ren8    en_src8  en_drv8  {100*res_spread}
Cwdrv1  en_drv1  0  {0.15f*cap_spread*wire_scale}
Cwdrv2  en_drv2  0  {0.15f*cap_spread*wire_scale}
Cwdrv3  en_drv3  0  {0.15f*cap_spread*wire_scale}
Cwdrv4  en_drv4  0  {0.15f*cap_spread*wire_scale}
Cwdrv5  en_drv5  0  {0.15f*cap_spread*wire_scale}
Cwdrv6  en_drv6  0  {0.15f*cap_spread*wire_scale}
Cwdrv7  en_drv7  0  {0.15f*cap_spread*wire_scale}
Cwdrv8  en_drv8  0  {0.15f*cap_spread*wire_scale}
Xen1    0 vlogic en_drv1 en1 BUFx2_ASAP7_75t_R
Xen2    0 vlogic en_drv2 en2 BUFx2_ASAP7_75t_R
Xen3    0 vlogic en_drv3 en3 BUFx2_ASAP7_75t_R
Xen4    0 vlogic en_drv4 en4 BUFx2_ASAP7_75t_R
Xen5    0 vlogic en_drv5 en5 BUFx2_ASAP7_75t_R
Xen6    0 vlogic en_drv6 en6 BUFx2_ASAP7_75t_R
Xen7    0 vlogic en_drv7 en7 BUFx2_ASAP7_75t_R
Xen8    0 vlogic en_drv8 en8 BUFx2_ASAP7_75t_R
Cwen1   en1      0  {1f*cap_spread*wire_scale}
Cwen2   en2      0  {1f*cap_spread*wire_scale}
Cwen3   en3      0  {1f*cap_spread*wire_scale}
Cwen4   en4      0  {1f*cap_spread*wire_scale}
Cwen5   en5      0  {1f*cap_spread*wire_scale}
Cwen6   en6      0  {1f*cap_spread*wire_scale}
Cwen7   en7      0  {1f*cap_spread*wire_scale}
Cwen8   en8      0  {1f*cap_spread*wire_scale}

Xsweep1 in1 en1 run out1 vsweep 0 outbuf
Xsweep2 in2 en2 run out2 vsweep 0 outbuf
Xsweep3 in3 en3 run out3 vsweep 0 outbuf
Xsweep4 in4 en4 run out4 vsweep 0 outbuf
Xsweep5 in5 en5 run out5 vsweep 0 outbuf
Xsweep6 in6 en6 run out6 vsweep 0 outbuf
Xsweep7 in7 en7 run out7 vsweep 0 outbuf
Xsweep8 in8 en8 run out8 vsweep 0 outbuf
Cpin1   out1     0  {20f*cap_spread}
Cpin2   out2     0  {20f*cap_spread}
Cpin3   out3     0  {20f*cap_spread}
Cpin4   out4     0  {20f*cap_spread}
Cpin5   out5     0  {20f*cap_spread}
Cpin6   out6     0  {20f*cap_spread}
Cpin7   out7     0  {20f*cap_spread}
Cpin8   out8     0  {20f*cap_spread}
Cwout1  out1     0  {5f*cap_spread*wire_scale}
Cwout2  out2     0  {5f*cap_spread*wire_scale}
Cwout3  out3     0  {5f*cap_spread*wire_scale}
Cwout4  out4     0  {5f*cap_spread*wire_scale}
Cwout5  out5     0  {5f*cap_spread*wire_scale}
Cwout6  out6     0  {5f*cap_spread*wire_scale}
Cwout7  out7     0  {5f*cap_spread*wire_scale}
Cwout8  out8     0  {5f*cap_spread*wire_scale}

* ---------------------------------------------------------------------------
* Power-up with the ring held
* ---------------------------------------------------------------------------
* The held ring keeps p4 high, so the clock is static high from power-up.
* run rises at 1 ns and the clock starts at 1.5 ns, with out_en low
* throughout, so clk_out must stay low.

Vclkh   clkh_src 0  pulse({vdd} 0 1.5n 30p 30p 95p 250p)
Xclkh   0 vlogic clkh_src inh BUFx2_ASAP7_75t_R
Cwinh   inh      0  {0.5f*cap_spread*wire_scale}
Vrunh   runh_src 0  pwl(0 0 1n 0 1.024n {vdd})
Xrunh   0 vlogic runh_src runh BUFx2_ASAP7_75t_R
Cwrunh  runh     0  {1f*cap_spread*wire_scale}
Xenh    0 vlogic 0 enh BUFx2_ASAP7_75t_R
Cwenh   enh      0  {1f*cap_spread*wire_scale}
Xheld   inh enh runh outh vsweep 0 outbuf
Cpinh   outh     0  {20f*cap_spread}
Cwouth  outh     0  {5f*cap_spread*wire_scale}

* The kit cells hold nodes tied only through capacitors. A 10 GOhm shunt,
* which draws under 0.1 nA a node, keeps them defined at cold corners. The
* default solver and tolerances took 25 iterations a time point from uic
* with the sweep in, and stalled.
.option klu rshunt=1e10 abstol=1e-10 vntol=1e-5 method=trap
.control
set num_threads=1

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

tran 1p 5n 0 1p uic
if time[length(time)-1] < 4.99e-9
  echo "error: outbuf transient stopped early"
  quit 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* Edges, delay and duty are taken on the first input cycle after 2 ns,
* power over the four cycles from 2 ns and the gated power from 4 ns.

meas tran vsup      avg  v(vdd) from=2n to=3n
let lo  = 0.1*vsup
let hi  = 0.9*vsup
let mid = 0.5*vsup

* A failed meas keeps the value it had, so every edge starts at -1.
let t_in      = -1
let t_r10     = -1
let t_r90     = -1
let t_up      = -1
let t_f90     = -1
let t_f10     = -1
let t_dn      = -1
let t_next    = -1
let t_in_dn   = -1
let t_in_next = -1

meas tran t_in      when v(in)=$&mid  rise=1 td=2n
meas tran t_r10     when v(out)=$&lo  rise=1 td=$&t_in
meas tran t_r90     when v(out)=$&hi  rise=1 td=$&t_in
meas tran t_up      when v(out)=$&mid rise=1 td=$&t_in
meas tran t_f90     when v(out)=$&hi  fall=1 td=$&t_up
meas tran t_f10     when v(out)=$&lo  fall=1 td=$&t_up
meas tran t_dn      when v(out)=$&mid fall=1 td=$&t_up
meas tran t_next    when v(out)=$&mid rise=1 td=$&t_dn
meas tran t_in_dn   when v(in)=$&mid  fall=1 td=$&t_in
meas tran t_in_next when v(in)=$&mid  rise=1 td=$&t_in_dn
meas tran idd       avg  i(Vdd) from=2n to=3n
meas tran idd_off   avg  i(Vdd) from=4n to=5n
meas tran out_off   max  v(out) from=4n to=5n
let out_held = 1
meas tran out_held  max  v(outh) from=100p to=5n

if (t_in < 0) | (t_r10 < 0) | (t_r90 < 0) | (t_up < 0) | (t_f90 < 0) | (t_f10 < 0)
  echo "error: outbuf edge measure failed"
  quit 1
end
if (t_dn < 0) | (t_next < 0) | (t_in_dn < 0) | (t_in_next < 0)
  echo "error: outbuf edge measure failed"
  quit 1
end

let rise_ps      = (t_r90 - t_r10)*1e12
let fall_ps      = (t_f10 - t_f90)*1e12
let delay_ps     = (t_up - t_in)*1e12
let duty_pct     = (t_dn - t_up)/(t_next - t_up)*100
let duty_in_pct  = (t_in_dn - t_in)/(t_in_next - t_in)*100
let power_uw     = -idd*vsup*1e6
let gated_uw     = -idd_off*vsup*1e6
let gated_out_mv = out_off*1e3

echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "duty_pct = $&duty_pct"
echo "duty_in_pct = $&duty_in_pct"
echo "power_uw = $&power_uw"
echo "gated_uw = $&gated_uw"
echo "gated_out_mv = $&gated_out_mv"
let powerup_out_pct = out_held/vsup*100
echo "powerup_out_pct = $&powerup_out_pct"

* ---------------------------------------------------------------------------
* Shortest pulse of the enable sweep
* ---------------------------------------------------------------------------
* Every high and low pulse of the sweep outputs from 0.5 ns on is timed
* between mid-supply crossings, after the first clock cycle. An output that leaves a rail band and
* returns to it without reaching the other band has made a runt, which may
* never cross mid, so the counts at 10, 50 and 90 % must agree or the
* figure is zero. The scan runs in a plot of its own, because a loop over
* the transient's thousands of kit-cell vectors is slow.

set source = $curplot
setplot new
let lo       = {$source}.lo
let mid      = {$source}.mid
let hi       = {$source}.hi
let full     = {$source}.time
let points   = length(full)
let first    = floor(mean(full lt 500p)*points + 0.5)
let stamp    = full[first, points-1]
let samples  = length(stamp)
let period   = 250p
let shortest = 4*period
let copy     = 0
let worst    = 0
let at       = 0
let pulses   = 0
let runts    = 0

foreach node out1 out2 out3 out4 out5 out6 out7 out8
  let copy      = copy + 1
  let full      = {$source}.$node
  let wave      = full[first, points-1]
  let band_lo   = wave gt lo
  let band_mid  = wave gt mid
  let band_hi   = wave gt hi
  let flip      = band_mid[1, samples-1] - band_mid[0, samples-2]
  let count_lo  = floor(mean(abs(band_lo[1, samples-1] - band_lo[0, samples-2]))*(samples-1) + 0.5)
  let count_mid = floor(mean(abs(flip))*(samples-1) + 0.5)
  let count_hi  = floor(mean(abs(band_hi[1, samples-1] - band_hi[0, samples-2]))*(samples-1) + 0.5)

  if count_mid < 8
    echo "error: $node crossed mid supply only $&count_mid times"
    quit 1
  end
  if (count_lo ne count_mid) | (count_hi ne count_mid)
    echo "runt on $node: $&count_lo, $&count_mid and $&count_hi crossings at 10, 50 and 90 %"
    let runts = runts + 1
  end

  let last = -1
  let i    = 0
  while i < samples-1
    if flip[i] ne 0
      let cross = stamp[i] + (mid - wave[i])/(wave[i+1] - wave[i])*(stamp[i+1] - stamp[i])
      if last > 0
        let pulses = pulses + 1
        if cross - last < shortest
          let shortest = cross - last
          let worst    = copy
          let at       = last
        end
      end
      let last = cross
    end
    let i = i + 1
  end
end

let timed_pct = shortest/period*100
echo "shortest of $&pulses pulses on copy $&worst from $&at s, $&timed_pct % of the period"
if runts > 0
  let shortest = 0
end
let min_pulse_pct = shortest/period*100
echo "min_pulse_pct = $&min_pulse_pct"
.endc

.end
