* outbuf testbench: edges, delay, duty cycle and power of the output buffer
* ---------------------------------------------------------------------------
* outbuf.sp             output buffer at 4 GHz into the SoC root
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The buffer has its own source, so the power read includes its load but
* not the cells that drive it.

Vdd     vdd      0  {vdd}
Vlogic  vlogic   0  {vdd}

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
* Buffer under test and the SoC clock root
* ---------------------------------------------------------------------------

Xout    in en out vdd 0 outbuf
Cpin    out      0  {20f*cap_spread}
Cwout   out      0  {5f*cap_spread*wire_scale}

* The kit cells hold nodes tied only through capacitors, and the operating
* point fails at cold corners without a shunt. 10 GOhm draws under 0.1 nA
* a node.
.option method=trap rshunt=1e10
.control
set num_threads=1

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

tran 1p 5n 0 1p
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
.endc

.end
