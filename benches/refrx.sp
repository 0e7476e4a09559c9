* refrx testbench: edges, delay, duty cycle and power of the reference receiver
* ---------------------------------------------------------------------------
* refrx.sp              reference receiver edges, delay and duty
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The receiver has its own source, so its power is read alone. The gate
* charge of its load is drawn through the receiver and counts in it.

Vdd     vdd      0  {vdd}
Vload   vload    0  {vdd}

* ---------------------------------------------------------------------------
* Reference input
* ---------------------------------------------------------------------------
* 250 MHz, 0.35 V peak to peak, 100 ps edges, rising edges centred at
* 1, 5, 9 ns and so on. The source starts at mid swing, so the AC coupling
* begins with no offset to work off.

Vref    ref_src  0  pwl(0 0.175  1n 0.175  1.05n 0.35  2.95n 0.35  3.05n 0
+                       4.95n 0  5.05n 0.35) r=1.05n
Rsrc    ref_src  ref_in  {50*res_spread}

* ---------------------------------------------------------------------------
* Enable through a logic cell
* ---------------------------------------------------------------------------
* en falls at 46 ns to show the gated state.

Ven     en_src   0  pulse({vdd} 0 46n 30p 30p 1u 2u)
Xenbuf  0 vload en_src en BUFx2_ASAP7_75t_R
Cwen    en       0  {1f*cap_spread*wire_scale}

* ---------------------------------------------------------------------------
* Receiver under test
* ---------------------------------------------------------------------------

Xrx     ref_in en ref vdd 0 refrx
Cwref   ref      0  {2f*cap_spread*wire_scale}

* ---------------------------------------------------------------------------
* Reference net load
* ---------------------------------------------------------------------------
* Eight samplers with a static input pair, an inverter for the counter
* retimer and an inverter for the logic clock.

Vinp    dhi      0  0.37
Vinn    dlo      0  0.33

Xs1     ref dhi dlo q1 qb1 vload 0 sampler
Xs2     ref dhi dlo q2 qb2 vload 0 sampler
Xs3     ref dhi dlo q3 qb3 vload 0 sampler
Xs4     ref dhi dlo q4 qb4 vload 0 sampler
Xs5     ref dhi dlo q5 qb5 vload 0 sampler
Xs6     ref dhi dlo q6 qb6 vload 0 sampler
Xs7     ref dhi dlo q7 qb7 vload 0 sampler
Xs8     ref dhi dlo q8 qb8 vload 0 sampler

Xcount  0 vload ref count_in INVx1_ASAP7_75t_R
Xlogic  0 vload ref logic_in INVx1_ASAP7_75t_R

* The kit cells hold nodes tied only through capacitors, and the operating
* point fails at cold corners without a shunt. 10 GOhm draws under 0.1 nA
* a node.
.option method=trap rshunt=1e10
.control
set num_threads=1

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

tran 2p 50n 0 2p
if time[length(time)-1] < 49.9e-9
  echo "error: refrx transient stopped early"
  quit 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* Edges are taken on the cycle that starts at 41 ns and the delay also at
* 21 ns, to show the coupling has settled.

meas tran vsup      avg  v(vdd) from=40n to=45n
let lo  = 0.1*vsup
let hi  = 0.9*vsup
let mid = 0.5*vsup

meas tran t_r10     when v(ref)=$&lo      rise=1 td=40.5n
meas tran t_r90     when v(ref)=$&hi      rise=1 td=40.5n
meas tran t_f90     when v(ref)=$&hi      fall=1 td=40.5n
meas tran t_f10     when v(ref)=$&lo      fall=1 td=40.5n
meas tran t_in      when v(ref_in)=0.175  rise=1 td=40.5n
meas tran t_up      when v(ref)=$&mid     rise=1 td=40.5n
meas tran t_dn      when v(ref)=$&mid     fall=1 td=40.5n
meas tran t_in1     when v(ref_in)=0.175  rise=1 td=20.5n
meas tran t_up1     when v(ref)=$&mid     rise=1 td=20.5n
meas tran t_up0     when v(ref)=$&mid     rise=1 td=36.5n
meas tran idd       avg  i(Vdd) from=37n to=45n
meas tran ref_gated max  v(ref) from=48n to=50n

let rise_ps        = (t_r90 - t_r10)*1e12
let fall_ps        = (t_f10 - t_f90)*1e12
let delay_ps       = (t_up - t_in)*1e12
let delay_drift_ps = (t_up - t_in - t_up1 + t_in1)*1e12
let duty_pct       = (t_dn - t_up)/(t_up - t_up0)*100
let period_ps      = (t_up - t_up0)*1e12
let power_uw       = -idd*vsup*1e6
let gated_ref_mv   = ref_gated*1e3

echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "delay_drift_ps = $&delay_drift_ps"
echo "duty_pct = $&duty_pct"
echo "period_ps = $&period_ps"
echo "power_uw = $&power_uw"
echo "gated_ref_mv = $&gated_ref_mv"

* one output edge a reference edge, edges under 20 ps, and ref low when gated
let works = (abs(period_ps - 4000) lt 100) * (rise_ps lt 20) * (fall_ps lt 20) * (gated_ref_mv lt 100*vsup)
set works = "$&works"
echo "works = $&works"
let supply = vsup

* ---------------------------------------------------------------------------
* Gated supply current
* ---------------------------------------------------------------------------
* Taken from an operating point with en low, because the coupling capacitor
* takes tens of ns to recharge after en falls.

alter @Ven[pulse] = [ 0 0 46n 30p 30p 1u 2u ]
op
let gated_uw = -i(Vdd)*tran1.supply*1e6
echo "gated_uw = $&gated_uw"

if $works = 0
  echo "error: ref misses an edge, has edges of 20 ps or more, or stays high when gated"
  quit 1
end
.endc

.end
