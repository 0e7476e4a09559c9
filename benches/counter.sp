Ikadro counter testbench
* ----------------------------------------------------------------------------
* counter.sp            count, half flag, gating and power checks
* ----------------------------------------------------------------------------

* ============================================================================
* Stimulus
* ============================================================================

.param clock_period = 200p
.param ref_period   = 4n
.param ref_delay    = 1.0525n
.param en_fall      = 20n
.param en_rise      = 34n

Vdd     vdd     0 {vdd}
Vcount  vcount  0 {vdd}

* Every source reaches its kit cell through 50 ohm, and the reference corners
* sit 2.5 ps off the clock grid. Without both, the parasitic input network of
* the clock buffer stalled the time step at the fast corner.

* phase buffer
Vclock  clock_source 0 pulse(0 {vdd} 100p 20p 20p {clock_period/2-20p} {clock_period})
Rclock  clock_source clock_drive {50*res_spread}
Xclock  0 vdd clock_drive clk BUFx2_ASAP7_75t_R
Cclk    clk 0 {0.5f*cap_spread*wire_scale}

* reference
Vref    ref_source 0 pulse(0 {vdd} {ref_delay} 15p 15p {ref_period/2-15p} {ref_period})
Rref    ref_source ref_drive {50*res_spread}
Xref    0 vdd ref_drive ref BUFx2_ASAP7_75t_R
Cref    ref 0 {2f*cap_spread*wire_scale}

* enable
Ven     en_source 0 pwl(0 {vdd} {en_fall} {vdd} {en_fall+20p} 0 {en_rise} 0 {en_rise+20p} {vdd})
Ren     en_source en_drive {50*res_spread}
Xen     0 vdd en_drive en BUFx2_ASAP7_75t_R
Cen     en 0 {1f*cap_spread*wire_scale}

* ============================================================================
* Counter and logic inputs
* ============================================================================

Xcounter en clk ref count5 count4 count3 count2 count1 count0 half vcount 0 counter

Ccount0 count0 0 {1f*cap_spread*wire_scale}
Ccount1 count1 0 {1f*cap_spread*wire_scale}
Ccount2 count2 0 {1f*cap_spread*wire_scale}
Ccount3 count3 0 {1f*cap_spread*wire_scale}
Ccount4 count4 0 {1f*cap_spread*wire_scale}
Ccount5 count5 0 {1f*cap_spread*wire_scale}
Chalf   half   0 {1f*cap_spread*wire_scale}
Xload0  0 vdd count0 logic0 INVx1_ASAP7_75t_R
Xload1  0 vdd count1 logic1 INVx1_ASAP7_75t_R
Xload2  0 vdd count2 logic2 INVx1_ASAP7_75t_R
Xload3  0 vdd count3 logic3 INVx1_ASAP7_75t_R
Xload4  0 vdd count4 logic4 INVx1_ASAP7_75t_R
Xload5  0 vdd count5 logic5 INVx1_ASAP7_75t_R
Xload6  0 vdd half   logic6 INVx1_ASAP7_75t_R

* The parasitic kit cells defeat the default sparse solver, and the dynamic
* nodes of the counter have no operating point. Every run therefore starts
* from zero with uic, on KLU with a raised transient iteration limit. This is
* a power-up, so the first count is dropped.
.option klu itl4=100

* ============================================================================
* Measurements
* ============================================================================

.control
set num_threads=1
set failures = 0

* ---------------------------------------------------------------- run 1
* Count and capture at 250 MHz, then gated and woken at 5 GHz
tran 1p 47.5n 0 2p uic
if time[length(time)-1] lt 47.4e-9
  echo "ERROR: run 1 stopped early"
  set failures = 1
end
let vsupply = v(vdd)[0]
let vhalf   = 0.5*vsupply

* captures at falling ref edges 2 to 5 and 9 to 12
let fall_list = vector(8)
let fall_list[0] = 2
let fall_list[1] = 3
let fall_list[2] = 4
let fall_list[3] = 5
let fall_list[4] = 9
let fall_list[5] = 10
let fall_list[6] = 11
let fall_list[7] = 12
let counts = vector(8)*0
let clean  = vector(8)*0
let k = 0
while k lt 8
  let edge = fall_list[k]
  let expected = 3.0525e-9 + 4e-9*(edge-1)
  meas tran t_fall when v(ref)=$&vhalf fall=$&edge
  if abs(t_fall - expected) gt 100e-12
    echo "ERROR: falling ref edge $&edge not found"
    set failures = 1
  end
  let value = 0
  let tidy  = 1
  let weight = 1
  foreach node count0 count1 count2 count3 count4 count5
    meas tran level find v($node) at=$&t_fall
    let value = value + weight*(level gt vhalf)
    let tidy  = tidy*((level lt 0.1*vsupply) + (level gt 0.9*vsupply))
    let weight = 2*weight
  end
  let counts[k] = value
  let clean[k]  = tidy
  let k = k + 1
end

* captured count steps by 20 a reference cycle
let count_ok = 1
let k = 1
while k lt 4
  let step = counts[k] - counts[k-1]
  let step = step - 64*floor(step/64)
  if step ne 20
    let count_ok = 0
  end
  let k = k + 1
end
let count_ok = count_ok*clean[0]*clean[1]*clean[2]*clean[3]

* capture time from ref rising to the last count bit crossing
let last_index = length(time) - 1
let before_last = length(time) - 2
let capture = 0
let k = 0
while k lt 4
  let edge = fall_list[k]
  let expected = 1.0525e-9 + 4e-9*(edge-1)
  meas tran t_rise when v(ref)=$&vhalf rise=$&edge
  if abs(t_rise - expected) gt 100e-12
    echo "ERROR: rising ref edge $&edge not found"
    set failures = 1
  end
  let window = (time gt t_rise)*(time lt t_rise + 2e-9)
  foreach node count0 count1 count2 count3 count4 count5
    let above = v($node) gt vhalf
    let change = abs(above[1,$&last_index] - above[0,$&before_last])
    let marks = change*window[1,$&last_index]*time[1,$&last_index]
    let last = vecmax(marks) - t_rise
    if last gt capture
      let capture = last
    end
  end
  let k = k + 1
end

* gated supply, whole reference cycles after the clock has stopped
meas tran gated_current avg i(vcount) from=24n to=32n
let gated_uw = -gated_current*vsupply*1e6

* clean codes after wake-up, counting again by the third capture
let wake_ok = clean[4]*clean[5]*clean[6]*clean[7]
let step = counts[7] - counts[6]
let step = step - 64*floor(step/64)
if step ne 20
  let wake_ok = 0
end
if capture le 0
  echo "ERROR: no count bit moved after a ref edge"
  set failures = 1
end
let capture_ps = capture*1e12
set count_ok = "$&count_ok"
set capture_ps = "$&capture_ps"
set gated_uw = "$&gated_uw"
set wake_ok = "$&wake_ok"
echo "captured counts: $&counts"

* ---------------------------------------------------------------- run 2
* Running power at 4 GHz
alterparam clock_period = 250p
alterparam en_fall = 100n
alterparam en_rise = 110n
reset
tran 1p 13n 0 2p uic
if time[length(time)-1] lt 12.9e-9
  echo "ERROR: run 2 stopped early"
  set failures = 1
end
let vsupply = v(vdd)[0]
meas tran running_current avg i(vcount) from=5n to=13n
let running_power = -running_current*vsupply*1e6
set power_uw_4ghz = "$&running_power"

* ---------------------------------------------------------------- run 3
* Reference arrival swept by 12.5 ps a cycle across one clock period
alterparam clock_period = 200p
alterparam ref_period = 4.0125n
reset
tran 1p 71.5n 0 2p uic
if time[length(time)-1] lt 71.4e-9
  echo "ERROR: run 3 stopped early"
  set failures = 1
end
let vsupply = v(vdd)[0]
let vhalf   = 0.5*vsupply
meas tran t_clock when v(clock_drive)=$&vhalf rise=1
let period = 200e-12
let sweep_count = vector(17)*0
let sweep_half  = vector(17)*0
let sweep_phase = vector(17)*0
let sweep_clean = 1
let k = 0
while k lt 17
  let edge = k + 2
  let expected = 1.0525e-9 + 4.0125e-9*(edge-1)
  meas tran t_rise when v(ref)=$&vhalf rise=$&edge
  meas tran t_fall when v(ref)=$&vhalf fall=$&edge
  if abs(t_rise - expected) gt 100e-12
    echo "ERROR: rising ref edge $&edge not found"
    set failures = 1
  end
  if abs(t_fall - expected - 2.00625e-9) gt 100e-12
    echo "ERROR: falling ref edge $&edge not found"
    set failures = 1
  end
  let offset = t_rise - t_clock
  let sweep_phase[k] = offset - period*floor(offset/period)
  let value = 0
  let weight = 1
  foreach node count0 count1 count2 count3 count4 count5
    meas tran level find v($node) at=$&t_fall
    let value = value + weight*(level gt vhalf)
    let sweep_clean = sweep_clean*((level lt 0.1*vsupply) + (level gt 0.9*vsupply))
    let weight = 2*weight
  end
  meas tran level find v(half) at=$&t_fall
  let sweep_half[k] = level gt vhalf
  let sweep_clean = sweep_clean*((level lt 0.1*vsupply) + (level gt 0.9*vsupply))
  let sweep_count[k] = value
  let k = k + 1
end

* coarse = 2*count - half must gain 40 a cycle plus one at each boundary
let half_sweep_ok = sweep_clean
let boundaries = 0
let count_edges = 0
let half_edges = 0
let count_edge_ps = -1
let half_edge_ps = -1
let k = 1
while k lt 17
  let coarse_step = 2*(sweep_count[k] - sweep_count[k-1]) - (sweep_half[k] - sweep_half[k-1]) - 40
  let coarse_step = coarse_step - 128*floor(coarse_step/128)
  if coarse_step gt 1
    let half_sweep_ok = 0
  end
  let boundaries = boundaries + coarse_step
  let advance = sweep_phase[k] - sweep_phase[k-1]
  let advance = advance - period*floor(advance/period)
  let middle = sweep_phase[k-1] + 0.5*advance
  let middle = middle - period*floor(middle/period)
  if coarse_step eq 1
    if sweep_half[k] gt sweep_half[k-1]
      let count_edges = count_edges + 1
      let count_edge_ps = middle*1e12
    else
      let half_edges = half_edges + 1
      let half_edge_ps = middle*1e12
    end
  end
  let k = k + 1
end
if boundaries ne 2
  let half_sweep_ok = 0
end
if count_edges ne 1
  let half_sweep_ok = 0
end
if half_edges ne 1
  let half_sweep_ok = 0
end

echo "sweep counts: $&sweep_count"
echo "sweep half: $&sweep_half"
set half_sweep_ok = "$&half_sweep_ok"
set count_edges = "$&count_edges"
set half_edges = "$&half_edges"
set count_edge_ps = "$&count_edge_ps"
set half_edge_ps = "$&half_edge_ps"

* ---------------------------------------------------------------- results
if $failures eq 0
  echo "count_ok = $count_ok"
  echo "capture_ps = $capture_ps"
  echo "half_sweep_ok = $half_sweep_ok"
  echo "gated_uw = $gated_uw"
  echo "power_uw_4ghz = $power_uw_4ghz"
  echo "wake_ok = $wake_ok"
  if $count_edges eq 1
    echo "count_edge_ps = $count_edge_ps"
  end
  if $half_edges eq 1
    echo "half_edge_ps = $half_edge_ps"
  end
else
  echo "ERROR: counter bench failed, no figures printed"
end
.endc

.end
