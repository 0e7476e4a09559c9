sampler testbench
* ----------------------------------------------------------------------------
* sampler.sp          phase sampler testbench
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Stimulus parameters
* ----------------------------------------------------------------------------

.param vcm     = 0.35
.param dstep   = 1m
.param level   = 1
.param ramp    = 0
.param tfirst  = 0.2n
.param tcross  = 4.2n
.param tramp   = 40p
.param rdir    = 1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Every transient starts from zero (uic) behind this supply ramp. The operating
* point of the extracted kit cells fails at some corners (ss at -40 C), and the
* gmin stepping that rescues it elsewhere can leave a state in which the
* transient crawls.
Vdd    vdd     0    pwl(0 0 20p {vdd})
Vdut   vdd     vdut 0

* ----------------------------------------------------------------------------
* Reference clock
* ----------------------------------------------------------------------------

* rising edges at 0.2, 4.2 and 8.2 ns
Vclk   clksrc  0    pulse(0 {vdd} {tfirst-10p} 20p 20p 1.98n 4n)
Xclk   0 vdd clksrc clk BUFx2_ASAP7_75t_R
Cwclk  clk     0    {2f*cap_spread*wire_scale}
Vclkm  clk     clkdut 0

* ----------------------------------------------------------------------------
* Phase inputs
* ----------------------------------------------------------------------------

* The level part steps the difference -1, +1, -1 mV between edges, and the
* ramp part makes the two crossing ramps of the aperture search.
Vinps  inps    0    pwl(0     {level*(vcm-dstep/2)} 1.2n  {level*(vcm-dstep/2)}
+                       1.22n {level*(vcm+dstep/2)} 5.2n  {level*(vcm+dstep/2)}
+                       5.22n {level*(vcm-dstep/2)})
Vinns  inns    0    pwl(0     {level*(vcm+dstep/2)} 1.2n  {level*(vcm+dstep/2)}
+                       1.22n {level*(vcm-dstep/2)} 5.2n  {level*(vcm-dstep/2)}
+                       5.22n {level*(vcm+dstep/2)})
Vinpr  inpsrc  inps pwl(0 {ramp*vdd*(1-rdir)/2} {tcross-tramp/2} {ramp*vdd*(1-rdir)/2}
+                       {tcross+tramp/2} {ramp*vdd*(1+rdir)/2})
Vinnr  innsrc  inns pwl(0 {ramp*vdd*(1+rdir)/2} {tcross-tramp/2} {ramp*vdd*(1+rdir)/2}
+                       {tcross+tramp/2} {ramp*vdd*(1-rdir)/2})

Rinp   inpsrc  inp  {1k*res_spread}
Rinn   innsrc  inn  {1k*res_spread}
Cwinp  inp     0    {0.5f*cap_spread*wire_scale}
Cwinn  inn     0    {0.5f*cap_spread*wire_scale}

* ----------------------------------------------------------------------------
* Sampler under test and its logic load
* ----------------------------------------------------------------------------

Xdut   clkdut inp inn q qb vdut 0 sampler

Cwq    q       0    {1f*cap_spread*wire_scale}
Cwqb   qb      0    {1f*cap_spread*wire_scale}
Xlq    0 vdd q  lq  INVx1_ASAP7_75t_R
Xlqb   0 vdd qb lqb INVx1_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Other seven samplers on the clock
* ----------------------------------------------------------------------------

* Their inputs sit 33 mV apart about mid-rail, so none of them hangs metastable.
Rdtop  vdd     dhi  {10k*res_spread}
Rdmid  dhi     dlo  {1k*res_spread}
Rdbot  dlo     0    {10k*res_spread}

X1     clk dhi dlo q1 qb1 vdd 0 sampler
X2     clk dhi dlo q2 qb2 vdd 0 sampler
X3     clk dhi dlo q3 qb3 vdd 0 sampler
X4     clk dhi dlo q4 qb4 vdd 0 sampler
X5     clk dhi dlo q5 qb5 vdd 0 sampler
X6     clk dhi dlo q6 qb6 vdd 0 sampler
X7     clk dhi dlo q7 qb7 vdd 0 sampler

Cwq1   q1      0    {1f*cap_spread*wire_scale}
Cwq2   q2      0    {1f*cap_spread*wire_scale}
Cwq3   q3      0    {1f*cap_spread*wire_scale}
Cwq4   q4      0    {1f*cap_spread*wire_scale}
Cwq5   q5      0    {1f*cap_spread*wire_scale}
Cwq6   q6      0    {1f*cap_spread*wire_scale}
Cwq7   q7      0    {1f*cap_spread*wire_scale}
Cwqb1  qb1     0    {1f*cap_spread*wire_scale}
Cwqb2  qb2     0    {1f*cap_spread*wire_scale}
Cwqb3  qb3     0    {1f*cap_spread*wire_scale}
Cwqb4  qb4     0    {1f*cap_spread*wire_scale}
Cwqb5  qb5     0    {1f*cap_spread*wire_scale}
Cwqb6  qb6     0    {1f*cap_spread*wire_scale}
Cwqb7  qb7     0    {1f*cap_spread*wire_scale}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Static 1 mV decisions
* ----------------------------------------------------------------------------

* Figures are echoed while their plot is current, because the next transient
* makes a new plot and hides these vectors.
tran 1p 12.15n 0 2p uic

meas tran vsup   avg v(vdd)  from=4.1n to=12.1n
let half = vsup/2
set half = "$&half"

* +1 mV at 4.2 ns and -1 mV at 8.2 ns, read at the end of the next precharge
meas tran qpos   find v(q)   at=8.1n
meas tran qbpos  find v(qb)  at=8.1n
meas tran qneg   find v(q)   at=12.1n
meas tran qbneg  find v(qb)  at=12.1n
let decide_pos_1mv = (qpos gt 0.9*vsup) and (qbpos lt 0.1*vsup)
let decide_neg_1mv = (qneg lt 0.1*vsup) and (qbneg gt 0.9*vsup)

meas tran tpos   trig v(clkdut) val=$half td=4n rise=1 targ v(q)  val=$half td=4n rise=1
meas tran tneg   trig v(clkdut) val=$half td=8n rise=1 targ v(qb) val=$half td=8n rise=1
let resolution_ps = 1e12*max(tpos, tneg)

let kinp = abs(v(inp) - v(inpsrc))
let kinn = abs(v(inn) - v(innsrc))
let kdif = abs(v(inp) - v(inn) - v(inpsrc) + v(innsrc))
meas tran kpmax  max kinp    from=4.1n to=12.1n
meas tran knmax  max kinn    from=4.1n to=12.1n
meas tran kdmax  max kdif    from=4.1n to=12.1n
let kickback_mv      = 1e3*max(kpmax, knmax)
let kickback_diff_mv = 1e3*kdmax

* supply charge over two cycles, one flip each way
meas tran qdut   integ i(vdut)  from=4.1n to=12.1n
let energy_fj = 1e15*vsup*qdut/2
let power_uw  = 1e6*vsup*qdut/8n

* charge into the clock pin on one rising edge
meas tran qclk   integ i(vclkm) from=4.1n to=4.6n
let clock_load_ff = 1e15*qclk/vsup

* The logic reads q at the falling clock edge, 2 ns after the decision
let decides = decide_pos_1mv * decide_neg_1mv * (resolution_ps lt 2000)
set decides = "$&decides"

echo "decide_pos_1mv = $&decide_pos_1mv"
echo "decide_neg_1mv = $&decide_neg_1mv"
echo "decides = $&decides"
echo "resolution_ps = $&resolution_ps"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "energy_fj = $&energy_fj"
echo "power_uw = $&power_uw"
echo "clock_load_ff = $&clock_load_ff"

* ----------------------------------------------------------------------------
* Aperture search
* ----------------------------------------------------------------------------

* Two 40 ps rail-to-rail ramps cross at tcross near the 4.2 ns edge, after a
* decision at 0.2 ns and a full precharge. The crossing is bisected for the
* instant at which the decision flips, once with inp rising (rdir 1) and once
* with inp falling (rdir -1).
alterparam level = 0
alterparam ramp  = 1
reset
tran 1p 4.5n 0 2p uic
meas tran tclk   when v(clkdut)=$half rise=2
set tclk = "$&tclk"

foreach rdir 1 -1
  alterparam rdir = $rdir
  set early = -40e-12
  set late  = 40e-12
  repeat 9
    let mid  = ($early + $late)/2
    let tset = $tclk + mid
    set mid  = "$&mid"
    alterparam tcross = $&tset
    reset
    tran 1p 4.5n 0 2p uic
    meas tran qa  find v(q)  at=4.45n
    meas tran qba find v(qb) at=4.45n
    let before = (qa gt qba) eq ($rdir gt 0)
    if before
      set early = $mid
    else
      set late  = $mid
    end
  end
  let flip = 1e12*($early + $late)/2
  if $rdir gt 0
    set aprise = "$&flip"
  else
    set apfall = "$&flip"
  end
end

let aperture_ps      = ($aprise + $apfall)/2
let aperture_skew_ps = $aprise - $apfall
if (abs($aprise) lt 39) and (abs($apfall) lt 39)
  echo "aperture_ps = $&aperture_ps"
  echo "aperture_skew_ps = $&aperture_skew_ps"
else
  echo "error: aperture search not bracketed ($aprise ps, $apfall ps)"
end

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------

if $decides = 0
  echo "error: a 1 mV decision is wrong or resolves after the 2 ns half cycle"
  quit 1
end
.endc

.end
