# Ikadro design failures

Each failure seen while building the design is kept here with its cause and its fix. Figures come from the schematic unless a line says otherwise, and each names the run that showed it.

## 1 Closed loop bring-up

### 1.1 Operating point of the kit cells

The first loop deck, with the behavioural DCO of `benches/models/dco_model.sp` and transistor blocks elsewhere, found no operating point at tt. Gmin and source stepping both failed and every node came back as NaN. The extracted kit cells (BUFx2 and INVx1 from the kit's `.sp` netlist) have internal nets that reach the rest of the cell only through capacitors. The block benches of the sampler, counter and receiver showed the same at ss and ff.

Fix: every loop run starts with `uic` behind a 20 ps supply ramp, which is a power-up, and holds the logic in reset for eight reference cycles while the receiver's coupling settles. Voltages are never preset with `.ic`, which set off the same gmin stepping.

### 1.2 Time step collapse in the loop deck

With `uic`, the default sparse solver stopped at the first reference edge (`timestep too small`). KLU with a 10 GΩ shunt on every node passed that edge, but trap integration then stopped 23 ps after a falling reference edge (20.02 ns and 36.03 ns in two runs). The same deck without the counter ran 40 ns cleanly. Gear integration passed those edges, but once the oscillator started (58 ns) the runs stopped at 59.2 to 67.1 ns, after "singular matrix" warnings on the thermal node of BSIM-CMG devices (`#t`, which the model holds at zero with self-heating off) in kit cells and samplers. Raising the shunt to 100 MΩ or gmin to 1e-10 S did not help, and a 2 ps or 1 ps largest step only made the runs slower.

The counter held stack nodes with no wire load, and the sampler left its input-pair drains floating during precharge. Both were fixed in the blocks (section 2).

Fix: the loop deck uses KLU, `rshunt=1e10`, `abstol=1e-10`, `vntol=1e-5` and trap integration with `xtrtol=7`. XSPICE bridges otherwise cut the truncation tolerance to 1. This ran the 134 ns start-up deck through the oscillator's start where the other option sets failed. The logic's outputs reach their kit buffers through 100 Ω, and the bridges into the logic have a hysteresis of 14 % of the supply, so that an edge makes exactly one event.

### 1.3 Behavioural stand-ins of the small blocks

The first plan closed the loop with every block behavioural. The stand-ins of the receiver, sampler (an XSPICE flip-flop behind a comparator), counter and output buffer stalled the solver at 0.75 ns, with steps of 1e-15 s. The transistor blocks had their benches by then, so the bring-up went from the behavioural DCO with transistor blocks straight to the whole transistor loop.

### 1.4 Behavioural DCO at DC

The behavioural DCO integrates its frequency into a phase node. Its first enable was a tanh of the enable voltage, which leaves about 1e-15 of full scale when disabled. That drove 2 µA into a 1 TΩ node at DC, a phase of 2 MV, and the operating point failed. Fix: the frequency source is switched exactly off below half supply, and the phase node is held by 1 GΩ.

### 1.5 DCO preset off in the loop deck

The first whole-transistor start at tt took the DCO bench's preset for 4.0 GHz (band 52, fine 73.5) and walked 40 ps a reference cycle, a DCO 37 MHz slow. The loop's integral path moves the code by less than 0.1 LSB a cycle, so a 17-code offset would not have settled within the run. The DCO bench clocks its samplers only after 1 µs, so they stay in precharge, while in the loop they decide at every reference edge and load the ring more. Fix: the loop bench now runs the preset once with the loop open in its own deck, corrects the fine code by the frequency it sees (+17.7 codes at tt), and walks again to choose the start. A frequency loop does the same in the product. The DCO bench itself should clock its samplers (listed with the DCO rows).

### 1.6 Whole transistor loop holds a static phase error

The whole 300 ns transistor run at tt (`make loop-full`, band 53) refined its preset in two open-loop walks to 0.38 MHz, the second walk at a 4 ps largest step after a collapse at 5 ps. The settling run at 5 ps then started 37.8 ps past the target instead of 62.5 ps, and its time step collapsed at 289.8 ns. Up to there every reference cycle held exactly 16 DCO cycles, but the phase error settled at about -70 ps, beyond one TDC step, so the run does not count as locked. The error drifted as if the DCO ran about 5 MHz slow. The ring's frequency moves by about 0.1 % between a 4 ps and a 5 ps largest step, and the integral path (Ki of Kp/64) needs well over 64 reference cycles to take up such an offset. The cause was confirmed by the first bench, with its register order and without the output loads of section 2.3, run with every deck at 4 ps (`LOOP_MODE=full LOOP_TMAX=4e-12`, 300 ns after the step), which locked at tt: start 56.3 ps, settled in 44 ns, final mean -16.1 ps, 16 DCO cycles in every reference cycle, 0.269 mW, 4263 s of CPU. Fix: every deck of one loop run, from the first walk to the end of the settling run, now takes one largest step (4 ps), and a collapse in any deck starts the whole sequence again at a smaller step. At tt the three walks left offsets of -32.2, -3.67 and -0.45 MHz, and the whole transistor run (`loop` bench, 48 reference cycles after the step, clean-clone CI run) started 56.4 ps past the target, settled in 44 ns into a limit cycle of -12.0 to -22.4 ps about -16.5 ps, and held exactly 16 DCO cycles in every reference cycle, so it locked.

### 1.7 Whole transistor loop at ff drifts off

In CI the `loop` bench at ff collapsed at the start of its first walk at 4 ps (after 23 s) and at 3.2 ps (after 105 s), and ran its whole sequence at 2.56 ps (band 28, 3782 s of CPU). Its three walks left -26.4, -3.23 and -2.45 MHz, so the secant step of 2.31 codes took up only about a quarter of the offset. The run started 70.7 ps past the target and held exactly 16 DCO cycles in every reference cycle. The error fell to about +5 ps, stayed there for 20 cycles with the fine code held at 127, and then ran off at about -3 ps a cycle to -34 ps at the end, even after the fine code rose to 129. A ring that slows by about 5 MHz with no code change fits this, so the bias and DAC nodes at ff were the first suspects, along with the samplers' threshold there. The cause was not isolated on that ring. With the resized DCO, the reference breakpoints of section 1.8 and the 100 Ω drivers of section 3.5, the whole sequence at ff runs at 4 ps: its walks left 0.89 and −1.08 MHz, and the run locked, settling in 60 ns with an overshoot of 3.4 % about a final mean of −12.7 ps.

### 1.8 Time step collapse at ff on the reference edge

The loop's walk at ff stopped on a collapsed time step at 2.03 ns, the first reference edge, with the DCO still disabled, at a 4 ps largest step. Without the samplers it ran. At ff and -40 °C the receiver's output rises 0.55 V in about 8 ps, and the step did not follow the edge, so the eight StrongARM tails and their precharged drains were left in a state from which no step converged. Damped trapezoidal integration (`xmu=0.4`) moved the stop to the third edge, and gear to the second. A larger tail capacitance (1 fF) or no drain precharge got the run to the DCO enable, but both change the sampler for the simulator's sake. Fix: `ref_in` is written as a piecewise-linear source with a point every 5 ps along each of its 125 ps ramps, with the same shape as before. The points are breakpoints, so the step follows the receiver's edge. The ff walk then ran its 50 ns at a 4 ps step in 336 s of CPU, against 464 s for the same walk at a 2.56 ps step.

### 1.9 Ring frequency against the largest step

The ring's simulated frequency falls as the largest time step grows, which is why every deck of one loop run uses one step (section 1.6). The `steps` bench (`make steps`) ran the resized ring once at tt, at band 111 and fine 156 with the top level's loads, over 5 ns after its start. The results are listed below.

| Largest step | Frequency | Shift from 1 ps | CPU |
|---|---|---|---|
| 1.0 ps | 4005.71 MHz | 0 | 172 s |
| 2.0 ps | 4004.67 MHz | −1.04 MHz (−260 ppm) | 84 s |
| 2.5 ps | 4003.92 MHz | −1.80 MHz (−448 ppm) | 72 s |
| 4.0 ps | 4000.66 MHz | −5.06 MHz (−1262 ppm) | 59 s |
| 5.0 ps | 3997.73 MHz | −7.98 MHz (−1993 ppm) | 43 s |

Between 4 and 5 ps the ring moves by 2.9 MHz, about two fine codes and more than the proportional path's 1.8 MHz a half-step.

A later run of the same bench at tt, on the present top level and at the same code, stopped its 2 ps run on a collapsed time step at 5.94 ns, on the input node of the `pll_en` kit buffer. Its other runs gave 4005.70, 4003.86, 4000.52 and 3997.54 MHz at 1, 2.5, 4 and 5 ps, so the shift from 4 to 5 ps is 3.0 MHz. The collapse was not mended, because no other deck runs at 2 ps.

### 1.10 A 5 ps step at ff

The cut loop bench (one walk, two reset cycles) was tried with a largest step of 5 ps, 50 steps a DCO cycle. At tt the walk and the run both held, and the closed loop cost 6.99 s of CPU a simulated ns against 8.24 s for the earlier bench at 4 ps in a run beside it. At ff the walk stopped on a collapsed step at 18.30 ns, about 0.3 ns after the ring's enable, after 73 s of CPU. With breakpoints every 2 ps over the first nanosecond after the enable it stopped at 19.21 ns instead, after 79 s. Both times the sequence went on at 4 ps and ran to the end. Because 5 ps does not hold at every corner, every deck stays at 4 ps, and a collapse still starts the whole sequence again at a smaller step.

### 1.11 Models missing in a side-by-side run

A clean-clone CI run stopped the model bench at ff: its `table_fine` deck found no model for the kit's devices ("Unable to find definition of model nmos_rvt") and ran nothing. The threshold deck had started in the same folder in the same millisecond, and every start rewrote `.spiceinit`, so one ngspice read the file while the other start had truncated it and loaded no OSDI models. Fix: `.spiceinit` is replaced whole through a scratch file, and only when its text changes.

## 2 Blocks

### 2.1 Counter stack nodes

The counter's TSPC flops and carry gates had no wire load on the nodes between series devices. That breaks the rule of a stated load on every net, and the bare nodes were part of the loop deck's stall at reference edges while the counter is gated. Fix: every stack node carries its 0.15 fF.

### 2.2 Sampler precharge

The StrongARM latch precharged its outputs but not the drains of its input pair. During the 2 ns low phase those nodes floated, kicked by the 4 GHz ring on the input gates. A DCO deck with eight real samplers then ran more than 20 times slower than with gate loads, and a two-sampler deck driven by a 4 GHz ring-like source stopped after 22 time points. Fix: two one-fin PMOS devices precharge the drains. The same deck then ran 20 ns in 3.1 s. The sampler bench at tt gave a resolution time of 85.2 ps (81.0 ps before) and an aperture of 15.7 ps (13.5 ps before), with both 1 mV decisions right.

### 2.3 Outputs of the receiving gates

The top level carried the logic's receiving inverters on the sampler and count outputs and the dummy inverters on six phase buffers, but their output nets had no wire load, against the rule of a stated load on every net. Fix: each carries its 0.15 fF. The whole transistor loop at tt still locks with them, and its power rose from 0.269 to 0.271 mW.

### 2.4 Half flag of the counter read at the rising edge

Once the count was read at the next rising reference edge (RV-10 of the review), the half flag moved too early. Its register was clocked by the first retimer stage, one DCO period before the count register, and at tt and 6.6 GHz it changed 57 ps after the reference edge (20 ps worst case). Fix: a third TSPC flop behind an inverter loads the flag on the same edge as the count. Its earliest change is then 233 ps after the reference edge at tt (197 ps worst case), and 185 ps at ff.

### 2.5 Counter bench at 0.6 GHz

With a largest step above 3 ps the counter bench's 0.6 GHz run stalled at the input of the clock buffer (10 ps at tt, 5 ps at ff). The bench runs at 3 ps.

### 2.6 Counter bench's source times

When the counter bench moved to the shared bench module, its source and stop times were first written to 12 significant digits. The 0.6 GHz run at tt then stopped on a collapsed time step at 5.1 ns, on the input node of the clock's kit buffer (`xdrv_clock.n_m0_g`), at the bench's 3 ps largest step. The same deck with the times at full precision runs through and gives the figures of the run before it, so this case sits close to the stall of section 2.5. Fix: the bench writes its times at full precision, as it did before.

### 2.7 Output enable cut the clock

The output gate took `out_en` straight from its kit buffer, so an enable or disable inside the clock's high phase cut the first or last pulse short. The `outbuf` bench's enable sweep shows it: eight more buffers, each with its own phase buffer and enable cell, are enabled and disabled four times each, at 32 offsets in all across the 250 ps period, from sources of 100 Ω with 24 ps edges, and every pulse between the first enabled edge and the last is timed. On the old buffer (`signoff sim` at d2a4618) an enable that reached the gate 21 ps before the clock's falling edge gave a pulse of 16.0 ps at tt, which never reached 90 % of the supply, so `min_pulse_pct` read 0. At ss a disable 29 ps after the rising edge left 29.2 ps (11.7 % of the period), and at ff an enable 21 ps before the falling edge left 20.3 ps (8.1 %). Offsets closer to an edge gave pulses too narrow to cross mid supply, which the bench counts as runts when the output leaves a rail band and returns without reaching the other.

Fix: the gate takes the clock two inverters late (`in_late`), and `out_en` passes two latches. The enable latch is transparent while `in` is low. Its disabling side closes on `in` itself and its enabling side opens only once `in_late` has fallen, so its output moves only while the gate is held by a low clock. With that latch alone, scratch runs of the bench's deck with offsets 2 fs apart (outside CI) found a decision point 27.5 ps before the rising edge at tt at which the latch closed mid-swing and handed the gate a late edge, and the first pulse fell to 74 ps (30 %) within 0.05 ps of it. A retiming latch ahead of it, transparent while `in_late` is high, now takes the asynchronous edge and has the low phase to settle. The same scratch runs across its decision point, in steps down to 1 fs at tt and of 0.03 ps at ss, cut no pulse by more than 0.3 ps. The phase buffer now drives 3 + 3 fins (2 + 3 before), as each INVx1 dummy does.

The bench figures before and after the fix are listed below, from `signoff sim` of the `outbuf` bench at d2a4618 and 79a4a76. After the fix the shortest pulse is the output's own low phase.

| Figure | tt | ss | ff |
|---|---|---|---|
| `min_pulse_pct` before | 0 (runt of 16.0 ps) | 11.7 % | 8.1 % |
| `min_pulse_pct` after | 49.0 % | 48.3 % | 49.4 % |
| `delay_ps` before and after | 31.8 and 43.3 ps | 45.1 and 61.6 ps | 22.8 and 31.0 ps |
| `power_uw` before and after | 75.1 and 78.1 µW | 74.6 and 77.3 µW | 75.5 and 78.9 µW |
| `gated_uw` before and after | 0.005 and 2.7 µW | 0.017 and 2.5 µW | 0.003 and 3.1 µW |

The gated power rose because the clock inverters keep switching while the output is held low. The enable latch first had no clear. While the DCO is disabled its hold keeps `p4`, and so the clock, static high, and the latch's keeper then holds whichever state it powered up in. A tenth buffer in the bench, powered up with its clock held high, `out_en` low, the DCO's enable rising at 1 ns and the clock starting at 1.5 ns, showed `clk_out` resting high until the first falling clock edge at every corner (`powerup_out_pct` of 103.0, 102.4 and 103.8 % at tt, ss and ff, from `signoff sim` of a scratch copy without the clear). Fix: a two-fin PMOS forces the latch to disable while `dco_en` is low, when the clock is static and no pulse can be cut. The same bench then gave 0.001 to 0.002 % at every corner, held by the row `outbuf_powerup` (at most 10 % of the supply), with `min_pulse_pct` and the other figures unchanged to 0.01 ps. The bench's sweep starts on the second clock cycle and its scan at 0.5 ns. With the eight extra buffers the deck's operating point failed and the default solver stalled at 25 iterations a time point, so the bench starts with `uic` behind a 20 ps supply ramp and takes the loop deck's solver options (sections 1.1 and 1.2). It then costs 33 to 37 s of CPU a corner, against about 8 s before.

## 3 DCO

### 3.1 Slow bands stalled the DCO bench

The band sweep stalled at the slow bands: the time step collapsed into a crawl at the enable edge, at a sampler decision or on the fine step from 0 to 255 at band 0, and the first version of the bench never completed. Fix: the DCO decks take the loop deck's solver options (KLU, `rshunt=1e10`, `abstol=1e-10`, `vntol=1e-5`, trap). The band 0 step then ran in 14 s, and the bench completes at tt in 368 s.

### 3.2 Band steps with switched wire loads

With binary capacitor values, the 0.15 fF wire load that stays in series with an open switch shrinks the small bits most. The tt sweep showed a band step of 8.2 % at band 48 and an overlap of 23.8 %. Fix: the six capacitors (0.28, 0.47, 0.84, 1.56, 2.99 and 5.84 fF) come from a least-squares fit of a tt band sweep. The `dco` bench at tt then gave steps of at most 4.63 %, an overlap of 51.5 % and a range of 1.39 to 6.01 GHz.

### 3.3 Range over corners

The first DCO (64 bands) gave 0.79 to 3.94 GHz at ss in the `dco` bench, so no band reached 4.0 GHz, and its largest band step was 5.6 %. At ff the bench stopped early. Relative to tt that ring ran at 0.57 to 0.66 at ss and about 1.54 at ff, while 64 bands of at most 5 % span at most about 4.15 to 1. Fix: a 128-band bank on a ring scaled twelve times in width (stage inverters 72 fins, cross-coupled pairs 36 fins, all at 40 nm), with 13.6 fF of fixed load on each phase node setting the top band and capacitors of 2.01 to 119 fF, each its binary share plus the 0.15 fF left in series by an open switch. The short sweep of the `dco` bench then gave 0.928 to 6.85 GHz at tt, 0.517 to 4.48 GHz at ss and 1.78 to 10.4 GHz at ff, with a least overlap of 47.9 % (ss) and a largest band step of 4.96 % (ss, at the top band). The top of ss and the bottom of ff could not both be pushed further, because the ss top step grows with the ss top frequency.

### 3.4 Phase spacing from the cut devices

The stages that drive p0 and p4 hold the ring while it is disabled, through a device in series with one side of the stage. With those devices at twice the stage's fins, the two stages ran 7 ps and 4.6 ps slow, so the p7 to p0 spacing was 5.9 ps off at 4.0 GHz, against the 4 ps limit with no mismatch at all. Fix: the series devices have eight times the stage's fins (576). The spacing error is then 1.5 ps with no mismatch, and the `phases` bench gives 1.89 ps at tt over 20 seeds.

### 3.5 Kit buffers driven by ideal sources at ff

DCO decks whose code and enable bits came straight from ideal PWL sources into the kit buffers stopped at ff on the buffer's input node (`n_m0_g`), at 2.5 and 2 ps steps, and the old bench stopped at the breakpoint where all eight fine bits switched at once. The same node stopped the loop deck at every corner at 52.04 ns (4 ps) and 33.98 ns (3.2 ps), on the falling ramps of `ref_in` once that carried breakpoints, because the chip-level enable was an ideal source on its kit buffer. Fix: every logic-side input of the benches is driven through 100 Ω, the output resistance the loop deck already gives the logic's codes.

### 3.6 Cost of the band sweep

On the whole top level with clocked samplers the DCO costs 7 to 12 s of CPU a simulated ns. The sweep of every band that reaches 1.8 to 4.4 GHz, one reference cycle a band and fine end, took 68 minutes at tt on the first ring and projects to about 150 minutes at ff, where 93 bands lie in that range. Fix: CI sweeps a short list of bands (0, 63, 64, 95, 96, 126 and 127), which holds the range ends, the largest step (at the top band, where one unit capacitor meets the least total capacitance) and both sides of the two upper carries, where a weighting error would show most. The whole sweep stays in the bench as `DCO_SWEEP=full`.

### 3.7 Crossings

The `dco` bench's short sweep was run once at each crossing of the specification's ranges, outside CI, on the resized DCO (`make crossings`, which calls `signoff sim signoff/ikadro.toml dco` with the corner and `--at` settings listed below). Every crossing meets the three DCO rows. Slow and cold has the largest band step, 5.10 % at the top band, just past the 5 % rule of the plan, while its overlap stays at 50.6 %. The first DCO stopped early at both ff crossings (section 3.5). The results are listed below.

| Crossing | Settings | Range | Least overlap | Largest band step | Fine margin | CPU |
|---|---|---|---|---|---|---|
| Slow and cold | ss, −40 °C | 0.600 to 5.35 GHz | 50.6 % | 5.10 % | 64.6 codes | 929 s |
| Slow with passives low | ss, 85 °C, `cap_spread` and `res_spread` 0.8 | 0.755 to 5.28 GHz | 56.1 % | 3.98 % | 71.5 codes | 947 s |
| Fast and hot at low supply | ff, 85 °C, 0.665 V | 1.25 to 7.52 GHz | 63.1 % | 3.32 % | 80.5 codes | 1081 s |
| Fast with passives high | ff, −40 °C, `cap_spread` and `res_spread` 1.2 | 1.23 to 9.16 GHz | 56.8 % | 4.04 % | 72.4 codes | 1084 s |

The step at slow and cold is not mended, because it breaks no row and the overlap keeps a wide margin. It is listed here as the one crossing figure past the plan.

### 3.8 Short deck of the ring at ff

The DCO's block runs moved to a short deck of the ring with its loads (`benches/ring.sp`), in which the reference net carries the counter's retimer and half-flag input flops. With those two flops clocked from p0's buffer as in the counter, and their outputs bare, the band run of the `model` bench at ff stopped on a collapsed time step at 0.42 ns, as the ring started (node `ref_in`, 4 ps largest step). The same deck ran past the start without the flops, and its whole 40 ns with their clock held low or with an inverter on each output. Fix: the flops' clock is held low, so they load ref as the counter's inputs do and switch nothing. At tt the deck then gives the whole top level's receiver delay within 0.001 ps.

### 3.9 Start at the top band

While disabled the ring holds p0 low and p4 high. The first enable freed p4 straight from `en` (Ncut4 and Nhold4), while p0 waited for `enb` from a 16-fin inverter loaded by the 600 fins of Ncut0 and Nhold0. Once p4 falls, p3 rises three stages later, and if p0 were still held then, the stage inverters, which outdrive the cross-coupled pairs 2.7 to 1, would keep p0 low and p4 low, the latch state of the twisted ring. The `dco` bench enabled the ring only at band 0, where this race is longest. Its start case now enables band 127 at fine 255, the fastest ring, with a 200 ps edge on `dco_en` through the top level's kit buffer, from `uic` behind the supply ramp. It prints the time from the enable's midpoint to the p0 edge that closes four full-swing cycles in phase order, and the release skew, taken between the mid-rail crossings of the two hold gates. On the first enable the ring started at tt, ss, ff and the four crossings of section 3.7, with p0 freed 39 to 79 ps after p4: 56 ps at tt, 78 ps at ss and 39 ps at ff. At ff p0 crossed mid-rail 34 ps before p3 rose, because Ncut0 conducts well before `enb` reaches mid-rail, so the ring started on the devices' thresholds rather than by design.

Fix: `en` feeds two matched three-stage tapers into the cut and hold gates. The complement path starts with an inverter and the true path with an always-on pass gate of three fins, and their other stages are equal (8 and 6 fins, then 32 and 24) and equally loaded. In one `signoff sim` run of the `dco` bench at each corner and crossing (schematic, d216cb2, and 89a9541 at tt, ss and ff, which gave the same start figures), the skew is −0.04 to 1.11 ps, and the start takes 0.69, 1.04 and 0.46 ns at tt, ss and ff, against 0.75, 1.12 and 0.50 ns before. The first tapers ended in 64-fin stages with edges near 6 ps at ff, and the band sweep at ff then collapsed its 4 ps step on `ref_in` at the release. The last stages now give edges near 20 ps, and a start run that collapses is tried again at a 3 ps step. At tt, band 112 at fine 128 ran at 4.07321 GHz before the fix and 4.07317 GHz after, and one run of the `phases` bench at tt at d57f5ca gave a spacing error of 1.82 ps over its 20 seeds, against 1.89 ps before.

### 3.10 Fine margin on the measured curve

The fine DAC's sources have only the header's drop across them, so the DCO gain halves across the fine range, and the bench's fine margin, read with a linear LSB, overstated it. The `dco` bench now measures the fine curve at the 4.0 GHz band (fine 0, 64, 128, 192 and 255) and reads the margin on a monotone cubic through those codes, taking every swept band to have that shape between its own measured ends. The band search keeps the band whose mid-code frequency lies nearer the target, so the worst target lies halfway between two bands' mid-code frequencies, and the margin is the distance from its code to the nearer rail. At the top band pair, where the band step is largest, the margin is 48.6, 33.5 and 67.7 codes at tt, ss and ff, against 70.8, 61.2 and 81.9 codes with a linear LSB (the runs at 89a9541 of section 3.9). At ss this is just above the 32 codes that keep the gain trim's window off the rails. A separate run at ss of nine fine codes, each a whole reference cycle, gave 32.7 codes on the cubic through all nine, while straight segments through the bench's five codes gave 31.2. The bench's curve run also steps the whole top level's supply by 10 mV each way at the 4.0 GHz point, which gives 0.24 to 0.33 % a millivolt at the corners and crossings, so the margin covers only 2.2 to 5.1 mV of supply drift. No fix is made here, because headroom for the sources needs the supply redesign that the pushing calls for (RV-18 and RV-19 of the review).

## 4 Logic and model

### 4.1 Hand-over on a quantized drift

The frequency loop first handed over to the phase loop when the total-phase drift of one 16-cycle window was under one step. The total phase is read in whole eighths of a DCO cycle, so one window cannot tell a drift under one step from quantization, and the loop moved the fine code back and forth by about three codes. On the model with a hand-made ff table, the move from N = 16 to N = 8 took 314 reference cycles to relock, against the 200-cycle limit. Fix: the hand-over needs two back-to-back windows, each within one step and together within one step over 32 cycles, and a correction that reverses the previous one is halved, down to an eighth. The worst of the 72 moves on the same tables then took 52 to 56 cycles (`ikadro_model relock`, hand-made tt, ss and ff parameters).

### 4.2 Signed compare in the frequency loop

The frequency loop compared its signed wanted code with an unsigned cast of the top code, so the compare was unsigned and a negative wanted code (a DCO far too fast) read as one above the top. The code went to the top rail, and the band then stepped up every window to the top band and a run-out. The logic testbench found it at N = 8 with start errors of +83 and +125 MHz. Fix: the top code is compared as a signed constant.

### 4.3 Register reads on the clock edge

The unit testbench of the logic top issued its bus reads exactly on the rising clock edge, so a read raced the register update and passed only because of the order in which Icarus scheduled them. Fix: the testbench has a time scale and reads 0.1 ns after the edge.

### 4.4 Total phase late at ss

At ss the samplers decide about 66 ps after the retimer's sampling point at 4.0 GHz, past the quarter cycle within which the total phase was exact, so a word near the bin 5 to 6 threshold with the half flag set decoded eight eighths low. The harmonic check then failed in lock, the loop fell back to the frequency loop, and the model bench gave a worst relock of 344 cycles at ss (move 13 to 16). Fix: in automatic operation the coarse estimate is two eighths later, which is exact for any lag from 0 to half a cycle. The worst relock at ss is then 95 cycles. The manual mode of the transistor loop keeps the old decode.

### 4.5 Overshoot agreement

The loop bench repeats the whole transistor run on the model and compares settling and overshoot after averaging each over one limit cycle. Averaged that way the transistor run hardly overshoots (0.12 % of the step at tt, 0.60 % at ss and 0.03 % at ff), so a model that differs by a picosecond is off by hundreds of percent of the transistor figure. Three attempts were recorded, each on the transistor runs of the last clean-clone CI run (settle.csv at tt, ss and ff) and the block figures of the loop bench.

| Attempt | Model set-up | Settling error (tt, ss, ff) | Overshoot error (tt, ss, ff) |
|---|---|---|---|
| 1 | DCO gain from the model's table, samplers with the mismatch of seed alder | 5.2, 11.5, 20.7 % | 1391, 163, 991 % |
| 2 | gain about the preset from the transistor deck's own point run, samplers as in 1 | 4.6, 8.5, 17.2 % | 317, 223, 2277 % |
| 3 | gain as in 2, samplers without mismatch | 1.8, 6.6 % (ff stopped) | 443, 178 % (ff stopped) |

The sampler deck without mismatch stopped at ff on a collapsed step at `ref_in`, so attempt 3 has no ff figure. The loop bench keeps attempt 2, which meets agree_settling at every corner. The figures of attempt 2 are those of the clean-clone CI run at 622e06c, whose transistor runs gave the same settle.csv as before. Attempts 1 and 3 were run from the same files outside CI. agree_overshoot stays open with these figures. The overshoot of the raw, unaveraged errors (3.3 to 3.9 % on transistors) is set by the limit cycle rather than by the loop's response, and the model's limit cycle runs 7 cycles against the transistors' 10 at tt, from a sub-code difference in the DCO's frequency at the codes it dithers between.

At the trimmed gain of 0.13 (section 4.6) the three attempts were repeated with `make overshoot-attempts` (`LOOP_ATTEMPTS=1`, one `signoff sim` run of the loop bench a corner at 8220cf4), each on that run's own transistor deck:

| Attempt at gain 0.13 | Settling error (tt, ss, ff) | Overshoot error (tt, ss, ff) |
|---|---|---|
| 1 | 19.3, 4.3, 19.5 % | 76, 181, 214 % |
| 2 | 3.2, 4.4, 9.9 % | 42, 115, 100 % |
| 3 | 1.4, 11.1, 2.7 % | 76, 64, 38 % |

Attempt 3 ran at ff this time: its threshold deck collapsed at a clock edge of 51.04 ps and again at 52.06 ps, and ran at the third edge. No attempt meets the 20 % overshoot row at every corner; the best at each corner is 42 % at tt (attempt 2), 64 % at ss and 38 % at ff (attempt 3). Attempt 3 has the smallest worst case (76 %), but its model's samplers lack the mismatch that the transistor deck carries, and its threshold deck needs nudged clock edges at ff; the loop bench keeps attempt 2, whose model holds the same samplers as the deck it is compared with.

The cut loop bench (section 1.10) keeps the set-up of attempt 2 on its own parameter file: the preset band alone on the point run's gain, the DAC and band settling, ring start and receiver delay from its walk, and the threshold deck of the model bench. In one `signoff sim` run at each corner at 41fed13 it gave 8.4, 6.6 and 4.0 % in settling and 67, 36 and 114 % in averaged overshoot at tt, ss and ff. The raw overshoot was 3.02 against 3.33 %, 4.27 against 3.63 % and 4.96 against 4.14 %, and the limit cycle in the hold window ran 6 against 10, 7 against 7 and 10 against 9 cycles (model against transistors). The same bench at 5 ps at tt, with the model on the offset from the hold window in place of the one before the step, gave 11.9 % in settling and 15.4 % in overshoot, against 4.3 and 63 % on the offset before the step. It keeps the offset before the step, on which settling agrees best.

### 4.6 Bandwidth at one TDC step

Swept over one, one and a half and two TDC steps peak instead of two alone, the model's jitter transfer at the old gain of 0.115 DCO cycle a cycle of error fell to 4.13 MHz at tt, 4.20 MHz at ss and 4.30 MHz at ff, each at one step: within the 4 to 10 MHz row by 3 to 7 %. At one step the transfer stays within about 0.6 dB of −3 dB from 5 to 8 MHz, so its crossing jumps with where the limit cycle sits, and a small gain error takes it below 4 MHz. The gains 0.115, 0.125, 0.13, 0.135, 0.14 and 0.145 were run on each corner's parameter file of the model bench. The trim's target is now 0.13 (`KP_SCALE` in the sequencer, and the loop bench's manual gains), which gives 4.71 to 8.34 MHz over the three amplitudes, three N and three corners with at most 0.41 dB of peaking. Above 0.13 the low end at tt stays near 4.76 MHz while the high end rises.

### 4.7 Count about a p0 crossing

At the new gain the model locked at ff with its phase on a `p0` crossing, so the rising crossings counted in one reference cycle alternated between N − 1 and N + 1, and the move from 9 to 8 was judged as never relocked. The phase advance over a cycle is N exactly in lock. Every model and logic-bench check now judges the count from the phase advance (`EdgeSample::advance`).

### 4.8 Hand-over sweep jumped past four steps

The logic testbench's hand-over sweep set its start phase by one jump, which at −3.25 steps exceeded four steps after the selector had taken its first error, so the selector read a one-cycle slip and tripped once at tt. The jump is now made in two halves, so that the selector sees the start phase and not a wrap of the move.

### 4.9 Hold window without a limit cycle

The cut bench at tt (5 ps) settled in 60 ns and then held its phase at −21.5 to −21.9 ps, on one side of the threshold, for 18 cycles of the hold window, while the integral path crept towards the next fine code. Only the last 12 rows ran as a limit cycle. Over the same 18 cycles the model's repeat crept up by 5.4 ps, so `agreemeas` found no limit cycle in either hold window and the bench stopped. How long such a hold lasts depends on the sub-code offset, as the overshoot does (section 4.5). Fix: a hold window that shows no limit cycle but stays within the 10 ps settling band is judged on its raw rows, and its period is printed as 0. A wider one still fails. The next run at tt then agreed within 5.5 % in settling.

### 4.10 Threshold deck at ff on the walk's slope

The loop bench takes the slope and rise time of the threshold deck from its own walk. At ff (39.4 V/ns and 51.0 ps) the deck's first run stopped on a collapsed step on `ref_in` at 0.74 ns, before the first reference edge. A clock edge 2 % or 5 % slower, or 5 % faster, ran, and 2 % slower ran all eight runs. Fix: a collapse of the threshold deck is tried again with the clock edge 2 % slower, up to twice. The bench's note of a retry leaves out ngspice's message, because signoff voids a run whose output holds it. At tt (4 ps walk) the first run of the deck then stopped at 1.35 ns on the input of the kit buffer of `pll_en`, and the retry ran all eight. The retry treated the symptom, and it is gone since the cause was removed (section 4.18).

### 4.11 Supply step and code drift at the trimmed gain

The model's supply step and drift cases (`model` bench at 9de5470, tt, ss and ff, model figures on schematic block parameters) miss three rows. The ring pushes 0.24 to 0.27 % a millivolt, so a 10 mV step moves it by 95 to 109 MHz and drops lock at every corner. The largest step that still holds the lock flag is 1.5 to 1.75 mV either way (`model` bench at b4ba2e3, Ikadro loop model, section 4.9). After −10 mV the frequency loop steps the band before the hand-over, and the relock takes 254 to 274 cycles against the 200 of the relock row. After +10 mV the code lands 56 to 71 codes lower, and after −10 mV at tt and ss one band up at fine 101 to 115, where the DCO gain is 27 to 39 % higher than at the trim, and the bandwidth reaches 10.4 to 13.2 MHz. A drift of 32 codes holds lock but moves the DCO gain by 17 to 20 %, which gives 3.81 MHz at tt after +32 and 11.3 MHz at ss and ff after −32. The cause is that the gain is trimmed once, at calibration, while the fine DAC's gain halves across its range (its sources work in triode on the header's drop). An offset of a fraction of a code alone, with the gain unchanged, spreads the bandwidth over 4.30 to 9.13 MHz at tt, which the bandwidth and peaking rows now take (section 4.12). No fix is in the design yet. A gain trim repeated in lock, or a DAC whose gain holds over its range with the regulated ring of the redesign, would be needed. Until then the cases print these figures beside the rows (Ikadro loop model, section 4.7).

### 4.12 Jitter transfer swept on one chip

The model's jitter transfer ran every frequency of an N and amplitude on one chip in turn, up to 30 MHz. Under two TDC steps peak the 30 MHz point tripped the loop selector at most sub-code offsets (`model` bench at 9de5470), and the refinement about the peak, which came next, then started on a loop still in the frequency loop or just handed over, so it reported a second trip near 0.97 or 1.29 MHz. From a clean lock no two-step modulation below 26 MHz trips the selector at any N, offset or corner. The rows were also taken at the calibrated lock point alone, while an offset of a fraction of a code moved the bandwidth over 4.30 to 9.13 MHz at tt. Fix: every frequency starts from its own start-up and lock, the rows take the worst over sub-code offsets of 0 to 7/8 of a code, and the two-step grid stops at 20 MHz with the lowest trip above it printed (`model` bench at 6bf751b: 4.30 to 9.13, 4.53 to 9.32 and 4.42 to 8.91 MHz with at most 0.55 dB of peaking at tt, ss and ff, and a first two-step trip at 25.9 MHz; Ikadro loop model, section 4.3).

### 4.13 End of a replaced trim

With the gain trim restarted by every start from the sequencer, a start written three cycles into the first trim at ss still stored D = 46 for N = 8 with a trim failure, against 49.0 eighths for the DCO over the trim's window. The restarted calibration reached TRIM in the cycle in which the old trim ended, so the sequencer took the old trim's end in the same cycle as its start of the new one. Fix: TRIM ignores an end of the trim in the cycle in which the sequencer starts it. The logic bench's restart case then passes at every start cycle of the trim at tt, ss and ff.

The hand-off from the band search had the same race. A start written 30 cycles into the search of N = 12 at tt passed that search's band 98 to the centring of N = 8, and the frequency loop stepped down from there until N = 8 was stored on band 77, against band 73 or 74 for a start at any other cycle. The logic bench's restart case for the search writes a start at every cycle of the searches of N = 8, 12 and 16 and compares the whole calibration that follows with a clean one. At ed15d4c the write at cycle 30 of the searches of N = 12 and 16 missed at every corner, with N = 8 stored on band 77 fine 33 at tt (clean 74 fine 110), 105 fine 67 at ss (clean 104 fine 120) and 15 fine 26 or 30 fine 0 at ff (clean 7 fine 128). Fix: SEARCH ignores an end of the search in the cycle in which the sequencer starts it, as TRIM does, and at dea7df8 all 105 writes pass at each corner. CENTRE, STORE and MOVE do not have this race. The frequency loop's settled and run-out flags last one cycle and are low in the first cycle of CENTRE, because the loop does not run in the state before, and STORE and MOVE wait for no block. A probe run at dea7df8, not kept as a case, with a start at every cycle of the centring of N = 8, 12 and 16, at the store of each of these N and at the move, stored every N within the case's bounds at every corner.

### 4.14 Override band stored on the write that clears it

The table entry of the N in use first took the band in lock whenever the override bit of BAND was clear. The bit falls on the edge of the write that clears it, one cycle before the sequencer leaves TRACK for the move, so in that cycle the entry took the override band, and the move loaded it again. The logic bench's band write case then relocked on the override band and missed its return to the stored band at tt, ss and ff. Fix: the band is not stored in a cycle with a move request, so the move loads the band stored before the override.

The code was still stored under the override, so the move back loaded the band stored before the override with the code learned on the override band, and relocked in 194, 210 and 206 cycles at tt, ss and ff, past the 200 cycles of the relock row. Fix: neither band nor code is stored in a cycle with a move request, and under an override the code is stored only when the override band is the stored band. The band write case now requires the move back within 200 cycles, and takes 74 at every corner.

### 4.15 Output clock through a recalibration

A write of the start bit in lock left `out_en` high through the whole recalibration, so the output ran at whatever the calibration set. The logic bench's case for it (locked at N = 16, start bit written) counted 91, 75 and 108 reference cycles with the output on and the DCO more than 0.5 % above 4.0 GHz at tt, ss and ff, up to 5.124 GHz at ff, where the oscillation check runs band 96. A first fix, tried in a scratch build, cleared `out_en` on the edge that entered START. That is the edge on which the codes change, and the output buffer still passes one or two DCO edges after `out_en` falls, so the case, which counts a cycle as enabled when `out_en` was high in it or in the cycle before, still found one cycle at 5.118 GHz at ff.

The same case also made the bench's rule that the band changes only in the frequency loop miss once at each corner, on the logic before the fix as well. The selector leaves the phase loop one edge after the sequencer leaves TRACK, so STATUS still read the phase loop and lock while the DCO ran at the check band.

Fix: `start` clears `out_en` and takes the selector out of the phase loop on the next edge, and the sequencer enters START one edge later, where the lock flag falls. The case then passes at every corner, with the output back and locked at N 1950, 1978 and 2030 cycles after the write, and the rule holds.

### 4.16 Entry of the new N written with the old lock

The bring-up firmware at 7f437a1 (model on the logic bench's DCO tables, ss) lowered the top enabled band to 123, requested N = 16, read the run-out and restored the band. The loop relocked at N = 16 292 cycles after the restoring write, against 73 for the moves before it, because the move loaded band 118 and code 124, the entry of N = 12. The sequencer enters TRACK with the new N one cycle before the lock flag of the old N falls, and in that cycle it wrote the old band and code into the entry of the new N. A lock at the new N overwrites the entry, so only a move that ended without lock kept it. A move from lock at N = 12 to 16, overwritten by a write of N = 12 two to 72 cycles later, made the next move to 16 relock in 429, 309 and 649 cycles at tt, ss and ff, past the 200 cycles of the relock row.

Fix: the entry is not written in the first cycle after a move. The same cases then relock in 73 to 75 cycles at every corner, the restoring write at ss in 72, and the logic bench's output is unchanged. The bring-up test requires the restoring write to relock within 200 cycles.

### 4.17 Lock flag of the old N after a write of N

The same bring-up run found the lock flag (STATUS bit 15) still set for three reads after a write of N or BAND, the write's own cycle and two more, while the DCO ran at the old N: the write's move pulse reaches the sequencer a cycle later, the selector leaves the phase loop a cycle after that, and the flag fell only then. Firmware that polls STATUS right after the write would take the old lock for the new one. Fix: the move pulse clears the lock detector's flag on its edge, and STATUS masks the flag in the cycle of the pulse, so it reads clear from the cycle after the write. Both act in automatic mode alone, so manual mode is unchanged. The bring-up test now allows no cycle of lock off N after a write, and the relock figures and the logic bench's output did not move.

### 4.18 Threshold deck stopped by a small circuit change

With the DAC-mirror fault planted, the model bench's threshold deck at ff stopped on a collapsed time step at the input of the kit buffer of `pll_en`, and the row had no figure. Run alone at 40 clock slopes and rise times about the bench's own at ff, the deck collapsed in 20 of the 40 runs, with or without KLU. A 5 ps step taken while the counter's flops still switched after a clock edge left NaN in the solution, and ngspice started every retry of the rejected step from it. Under KLU the deck also found no step where the time step landed exactly on a source breakpoint, which the 2 ps breakpoint grid about each edge made likely. Fix: the deck runs at a 2 ps largest step throughout, on the default sparse solver, without the breakpoint grid, and the loop bench no longer retries it with a nudged clock edge (section 4.10). The same 40 runs then completed at tt, ss and ff, the model bench ran at every corner with and without the fault, and in the clean-clone CI run at b64bac9 the loop bench's deck ran first time at every corner. The deck costs about 10 % more CPU (184 against 168 s at tt).

## 5 Blocks at the crossings

### 5.1 Shortest cases

Each block's shortest case was run at every crossing of the specification's ranges, outside CI, with `make crossings` at 19a4bb5 (`CROSSING_JOBS=2`) and again, with the output buffer's runs and the DCO's start-up case added, at 612ee5c (`CROSSING_JOBS=3`). The table gives the run at 612ee5c, whose counter, sampler, receiver and bias figures equal those at 19a4bb5. Every figure comes from the schematic. The crossings and their settings are those of section 3.7. The counter's top case runs at the DCO's top at the crossing or at 6.6 GHz, whichever is lower, raised to the next whole number and a half of clock periods in a reference cycle so that its edges keep their placement. That gives 5.375 GHz for the 5.35 and 5.28 GHz tops of the slow crossings and 6.625 GHz for 6.6 GHz. The phases bench runs seed aspen alone, the worst of the twenty seeds at tt, ss and ff, so its figure is that seed's and not a worst of twenty. A block bench fails its run when the block misses its check, and signoff holds the dco and phases benches to their rows. The results are listed below, each cell with the outcome and its figures.

| Block and case | Check or row | Slow and cold | Fast and hot at low supply | Slow with passives low | Fast with passives high |
|---|---|---|---|---|---|
| dco, short sweep | `dco_low`, `dco_high` and `band_overlap` rows | met, 0.600 to 5.35 GHz, 50.6 % (section 3.7) | met, 1.25 to 7.52 GHz, 63.1 % (section 3.7) | met, 0.755 to 5.28 GHz, 56.1 % (section 3.7) | met, 1.23 to 9.16 GHz, 56.8 % (section 3.7) |
| counter, top case | every count and half flag right | works at 5.375 GHz, capture 436 ps, 25.2 µW | works at 6.625 GHz, capture 341 ps, 30.8 µW | works at 5.375 GHz, capture 433 ps, 22.2 µW | works at 6.625 GHz, capture 332 ps, 43.9 µW |
| sampler | both 1 mV decisions right, resolved within the 2 ns before the logic reads them | works, 131 ps to resolve, aperture 21.5 ps | works, 66 ps, aperture 13.4 ps | works, 99 ps, aperture 19.3 ps | works, 75 ps, aperture 12.6 ps |
| refrx | one output edge a reference edge, 10 to 90 % edges under 20 ps, `ref` low while gated | works, 14.9 ps rise, 14.8 ps fall, 51.7 ps delay | works, 12.1 and 11.9 ps, 18.2 ps delay | works, 16.9 and 15.9 ps, 35.0 ps delay | works, 9.8 and 10.1 ps, 26.1 ps delay |
| bias | 10 to 40 µA, settled within 100 ns of the enable | works, 12.8 µA, 0.57 ns | works, 30.3 µA, 0.30 ns | works, 31.6 µA, 0.39 ns | works, 12.8 µA, 0.33 ns |
| dco, start-up case at band 127 and fine 255 | `dco_start_top` row, at most 2 ns | met, 0.896 ns, p0 released 0.65 ps after p4 | met, 0.634 ns, 0.83 ps | met, 0.902 ns, 0.94 ps | met, 0.519 ns, 0.16 ps |
| dco, supply pushing and fine margin on the measured curve | printed | 0.335 % a mV, 37.5 codes, 2.2 mV | 0.273 % a mV, 64.7 codes, 4.6 mV | 0.272 % a mV, 51.0 codes, 3.6 mV | 0.244 % a mV, 50.1 codes, 3.7 mV |
| outbuf, enable sweep and power-up | `outbuf_pulse` row, at least 40 %, and `outbuf_powerup` row, at most 10 % | met, 48.7 % and 0.001 %, delay 54.6 ps | met, 49.1 % and 0.002 %, delay 39.8 ps | met, 48.4 % and 0.002 %, delay 55.1 ps | met, 49.3 % and 0.001 %, delay 33.9 ps |
| phases, seed aspen | `phase_spacing` row, at most 4 ps | met, 1.78 ps | met, 1.87 ps | met, 1.71 ps | met, 1.98 ps |

Every block works and meets its check or row at every crossing. The dco bench's rerun gave the range, overlap, band step and fine margin of section 3.7 again. At 19a4bb5, before the DCO's matched enable tapers, the phases bench gave 1.93, 1.93, 1.81 and 1.97 ps at the four crossings.

The bias current follows the resistor and the temperature, so it is lowest at slow and cold and with high passives (12.8 µA) and highest with low passives (31.6 µA), against 20.4 µA at tt. The counter's bottom case (0.6 GHz, the DCO's lowest frequency at slow and cold) was also run once there at 8fd6ea0, with the same bench code. It counted right and loaded its count 3.36 ns after the reference edge, with 554 ps of setup margin.

The whole target took 1197 s of wall time and 2354 s of CPU with two runs at a time. The dco bench took 258 to 323 s of CPU a crossing, the counter's top case 63 to 70 s and the phases bench 68 to 87 s, and the twelve deck runs about 680 s together with signoff's own time.

### 5.2 Bias bench at slow and cold

At ss and −40 °C the bias bench found its operating point by gmin stepping, and its transient then ran for more than 10 minutes of CPU without ending (8 s at tt) and was stopped. The same deck from zero with `uic` behind 20 ps supply ramps ran in 7 s, as did the deck from the operating point with a 10 GΩ shunt on every node, which adds about 0.9 nW to the gated power. Fix: every run starts from zero behind the supply ramps, as the other decks do, and the start-up path alone brings the core up when the enable rises at 10 ns. At tt the bench still gives 20.4 µA, settled 0.35 ns after the enable, and the gated power reads 0.40 against 0.38 nW. It passes at tt, ss and ff.

### 5.3 Bias bench at the passive crossings

At both passive crossings signoff refused the bias deck before simulating it ("the deck of bench bias never uses {res_spread}"), because the deck's only resistor sits inside the block. Its enable also reached the kit buffer straight from an ideal source, which section 3.5 rules out for the other benches. Fix: the enable is driven through 100 Ω scaled by `res_spread`, the logic's output resistance, with its 0.15 fF wire.

## 6 Logic flow

### 6.1 Ripple adders in the half-cycle path

The sampler word is taken on the falling edge, so the decode and the PI filter from `q_held` to the fine-code register have half a period, 1.98 ns after the clock uncertainty. In the first run of the stock flow, with the platform's adder map, synthesis built every adder as a ripple chain of FAx1 and HAxp5 cells, and this path took 4.48 ns at the slow corner (kit SS library at 0.63 V and 100 °C, 5 % late derate, ideal clock). Repair at the floorplan left −2306 ps. Fix: the flow leaves the adder map out, so Yosys maps the adders as carry-lookahead logic, and ABC targets 2000 ps, the half period. The path then took 2.75 ns after synthesis, −799 ps.

### 6.2 Half-cycle path on RVT cells

With RVT cells alone the same path stood at −767 ps after repair at the floorplan and −825 ps after placement, with about 60 cells in series, so no sizing could close it. With LVT cells added, the flow swapped the whole path to LVT and still ended routed at −131 ps at the slow corner (setup +448 ps at the fast corner, hold +22 ps). Fix: the flow may use RVT, LVT and SLVT cells (`ASAP7_USE_VT`), so synthesis and the repair steps put SLVT cells on the slow paths. The routed block then meets setup by 64 ps at the slow corner (the `flow` bench at 2ad329d), where the worst path is now the decoder's `err` outputs. The cost is leakage, 167 µW of the block's 1124 µW at the slow corner, against 1.5 µW for the RVT netlist at its floorplan. The RTL was not changed. More time for this path, for example a later capture of the word or a register stage in the filter, would change the loop's latency and is left to the logic.

### 6.3 Cost of detailed routing

With the platform's global routing, which takes a quarter off every layer, the detailed router left 3196 violations after its first pass at 41 % utilisation and its step took 32.5 of the flow's 44 minutes of CPU on two threads. Half of the violations were end-of-line keep-outs on M2. Fix: the flow's own global routing script takes half off M2 and M3, which moves about 13 % of the global router's demand to M4 and M5. The first pass then left 2711 violations and the step took 27.1 minutes of CPU, with the slacks within 7 ps of the run before. A placement density near the utilisation instead of 10 % above it saved nothing.

### 6.4 Flow on one thread in CI

The first clean-clone CI with the flow and the faults (at f3e03b5) took 61.6 minutes of wall time on 8 cores, past the 55 allowed, with 201.5 minutes of CPU. signoff gives each bench one core and sets `OMP_NUM_THREADS` to 1, and `nproc` follows that variable, so the flow ran on one thread. Its rows come after every other row of the specification, so it started 6 minutes into the run and its detailed routing took 25.8 minutes alone. The flow ended 16 minutes after the last loop bench, and the faults could only start then. Fix: the flow takes its thread count from the machine (`getconf _NPROCESSORS_ONLN`, at most four), because it is CI's longest serial run and the router is threaded. The clean-clone CI run at 71c8116 then took 46.4 minutes of wall time and 204.5 minutes of CPU, with the flow at 872 s of wall time on four threads.

## 7 Regulated DCO

### 7.1 Feasibility at ss

Before the blocks were drawn, short exploration decks at ss (0.665 V and 0.655 V, 85 °C, passives 20 % high) put the present ring, with its header and tail taken out and its DAC off, on a first-cut regulator fed from a 0.600 V stand-in for the reference through the series resistor. The decks were run at 280f4fb from the build folder and were not kept, since the regulator bench (`ldo`) and the `dco` bench, which now runs the regulated ring, measure the same three numbers on the committed blocks. The three numbers and their targets are listed below.

| Number | First cut | Target | Cause of the miss | Fix |
|---|---|---|---|---|
| Top band at the regulated node, highest band-search current | 4.107 GHz at 0.605 V, 1.1 mA | 4.4 GHz | the bank's fixed 13.6 fF a phase and switch parasitics, sized for about 0.61 V at the ring | bank cut (section 7.2) |
| Closed-loop bandwidth, ring as load | 76 MHz (80 MHz from a 2 mV step of the set point with the ring running) | about 200 MHz | a 950 fF Miller capacitor on a 240 µA amplifier | 700 fF on a 600 µA amplifier: 431 MHz, no peaking |
| Output noise at 1 MHz | 9.2 nV/√Hz | 1.5 nV/√Hz | input pair and loads 6.5 nV/√Hz, bias line 5 nV/√Hz, series resistor 2.2 nV/√Hz | three attempts, section 7.3 |

The first cut also showed two faults of its own. With a 5-transistor amplifier on 16-fin RVT loads the amplifier sat in triode at ss (diode side at 0.16 V), and the ring node stood at 0.636 V against a 0.600 V set point. Fix: LVT input pair and loads at about 1 µA a fin, the pass device's own density, so the balanced output sits near the pass gate's voltage. A 768-fin pass device needed 0.49 V of gate drive at 1.1 mA with 30 mV across it, which left no room to regulate. Fix: 1536 LVT fins, which carry the top band's current at 0.25 V of gate drive.

The regulator's DC loop gain is about 10 at the top band at ss (the set point reaches the ring node at 0.91 in AC), since the amplifier's gain is about 2 at L = 40 nm. The ring node then stands 13 mV under the set point at the highest current, and a 10 mV supply step moved the node by 0.6 mV, 0.015 % a mV of frequency at 0.25 % a mV of node.

### 7.4 Reference

The first reference (at 779d5e3) buffered its filtered core through a 5-transistor amplifier and a 280-fin pass device with a Miller capacitor to vref, and ran its core from vref. Its bench (`vref`) gave the figures below at ss on the schematic, and the table gives each cause and fix. The rebuilt block meets every row at ss, tt and ff (`vref` bench at ac8c6b0, schematic).

| Number at ss | First reference | Row | Cause | Fix | Rebuilt, ss / tt / ff |
|---|---|---|---|---|---|
| Level | 0.6175 V | 0.585 to 0.605 V | divider gain of 1.6 | gain of 1.533 | 0.5975 / 0.5824 / 0.5741 V |
| Line sensitivity | 0.082 V/V | 0.02 V/V | 48 mV across a pass device in triode, gain near 1.3 | 1024 fins in weak inversion, 70 mV across it | 0.0066 / 0.0022 / 0.0016 V/V |
| Move 30 to 50 ns after 10 mV | 3.88 mV | 0.3 mV | the Miller capacitor held the pass gate to vref, so a supply step changed its gate drive by 10 mV | Cc from the pass gate to the supply, with Rz for a zero near crossover | 0.216 / 0.035 / 0.022 mV |
| Start from en | 190 ns | 100 ns | the filter let go 2 mV short of vlow, which followed vref after the short | core on the supply during the start, vlow's branch three times wider | 74.4 / 45.7 / 28.9 ns |
| Off-state current | 14 µA | leakage only | after power-up the pass gate charged slowly against the Miller capacitor, and the pass device held vref at 0.45 V | Cc to the supply lifts the gate with it | 480 / 53 / 12 nA |
| Noise analysis | did not converge | none | operating point of `.noise` | analysis dropped, the regulator bench measures reference and regulator together | none |

Four faults of the rebuild's own showed on the way. A core on vref lost its headroom whenever vref dipped during the start, vlow and the buffer's target fell with it, and at ss the start latched at 0.38 V. The core now runs from the supply while kick or bst is high. A pass gate pulled down at the start made the buffer slew back through its whole range, and vref dived to 0.43 V at ff, where the deck also stopped on a collapsed time step. The buffer now turns the pass device on by itself. With Cc alone to the supply the loop rang for about 20 ns after a supply step at tt, and Rz of 1 kΩ in series damps it. At ss and −40 °C, outside the bench's corners, the 20 µA branch charged Cflt too late and the start latched until Nkch charged it during kick. There the rebuilt reference starts in 68.6 ns and settles at 0.5978 V (exploration deck, not kept).

The bench runs with a largest step of 10 ps, since at 20 ps the time step collapsed at ff on the code edge. Kit buffers in front of en and the code bits also stopped the deck at 20 ps on their input node and made it five times slower at 10 ps, so the stimuli come from 100 Ω with a 30 ps edge.

### 7.5 Cost of the regulated ring in the dco bench

The `dco` bench runs the regulated ring since 9e4274e. Every run starts from the supply ramp with `pll_en` and enables the ring 128 ns later, as the sequencer does, because at ss the regulated node still crept up by 0.4 mV between 90 and 128 ns with the ring held. The largest step of 4 ps holds through that pre-roll, so each run simulates 128 ns more at the ring's step. The first bench ran four decks, two sweep runs and two supply runs. Fix: the sweep is one run with one pre-roll. The two supply runs keep a pre-roll each, since the DC pushing is read with the reference settled at 10 mV below and above vdd, and the reference's filter takes microseconds.

### 7.6 Fine step behind the supply step

The first bench took the 32-code fine step 8 ns after the supply run's 10 mV step. At ss the regulated node followed that step by about 8 mV and was still 3 mV off when the fine step came, so the fine step's 90 % point never showed, and the bench stopped with no figure (band 124). Fix: the run from above takes its fine step 16 to 24 ns after the enable, with its pattern in the cycle before, and steps the supply 32 ns after the enable, where the tail of the fine step has died out.

### 7.7 Supply pushing through the reference

The regulated DCO's rows at each corner are listed below, each from one `signoff sim` run of the `dco` bench at a38e193 on the schematic. These runs took the first reference (779d5e3). The rebuilt reference of section 7.4 came later, and the rows have not yet been run on it.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| dco_low | ≤ 2.0 GHz | 0.8907 GHz | 0.6099 GHz | 1.3709 GHz |
| dco_high | ≥ 4.0 GHz | 6.0503 GHz | 4.7437 GHz | 7.642 GHz |
| band_overlap | ≥ 25 % | 72.4 % | 67.14 % | 74.28 % |
| dco_start_top | ≤ 2.0 ns | 1.092 ns | 1.329 ns | 0.93 ns |
| dco_fine_margin | ≥ 32 codes | 90.3 codes | 83.4 codes | 92.6 codes |
| dco_push_dc | ≤ 0.03 % a mV | 0.02941 % a mV | 0.06588 % a mV (missed) | 0.17413 % a mV (missed) |
| dco_push_step | ≤ 0.03 % a mV | 0.0381 % a mV (missed) | 0.06126 % a mV (missed) | 0.09506 % a mV (missed) |
| dco_gain_flat | ≤ 15 % | 1.22 % | 6.36 % | 0.5 % |
| dco_fine_step | ≤ 2.0 ns | 0.743 ns | 1.171 ns | 0.7 ns |
| dco_fine_tail | ≤ 5 % | 2.71 % | 2.68 % | 10.07 % (missed) |
| dco_power | ≤ 2.5 mW at tt | 1.1474 mW | not judged (0.9691 mW) | not judged (1.3115 mW) |

The range, overlap, start, fine margin, gain flatness, fine step and power are met at every corner where they apply. The DC pushing is missed at ss and ff, the pushing 30 to 50 ns after the step at every corner, and the fine step's tail at ff.

The fast part of the pushing comes from the reference. A run of the first bench's supply deck at ss with the reference's nodes saved (at an 8 ps largest step, so its figures are a guide and not a row) shows the ring node 19 to 24 mV under the regulator's set node through a 10 mV supply step down, against 21 mV before it, while the reference itself falls by 9.3 mV within 1 ns and is still 2.7 mV low 20 ns later. The reference buffer's pass gate falls by only 3 mV at the step, because its 1.5 pF Miller capacitor holds it to the output, so the pass device loses most of the step as gate drive and the buffer's slow loop then recovers it. The set node follows the reference within 0.2 mV, and the ring node follows the set node. In the half cycle after the step the regulated ring therefore moves 0.21 to 0.29 % a mV, near the 0.24 to 0.27 % a mV of the ring on its header. At tt and ff the ring node then overshoots, so 30 to 50 ns after a step down it stands 0.7 mV (tt) and 1.5 mV (ff) above its level before the step, and after a step up below it. With the reference settled, the ring node moves 0.05 mV (tt), 0.14 mV (ss) and 0.24 mV (ff) for each millivolt of supply, which gives the DC pushing. The reference and set node were saved only in the run at ss, so the DC share of the reference is not yet separated from the regulator's own line regulation, which the first cut put at 0.06 mV a mV at ss (section 7.1). The supply rejection of the reference, and at DC perhaps of the regulator, is what these rows need, and no change of the ring's bank reaches it. The rebuilt reference of section 7.4 mends the same Miller capacitor and line sensitivity.

The fine step's tail at ff may have a like cause. After the 32-code step the ring node creeps by a further 0.5 mV over 6 ns, and the frequency with it, so the residual from 4 ns on is 10.1 % of the step against 2.7 % at tt. The reference and set node were not saved in the bench's run, and the diagnostic run at ff stopped on a collapsed step at the ring's enable at a 6 ps largest step, so this cause is not yet shown.

The two supply runs also read vdd itself from their windows 30 to 50 ns after the steps, taking the mean of the two as the frequency at vdd. Those windows differ by 0.99 % at tt and 3.84 % at ff, so the split of the DC pushing between its up and down sides carries that uncertainty. The slope between the two DC windows, which does not depend on it, is 0.020, 0.050 and 0.134 % a mV at tt, ss and ff.

The bench took 2162, 3231 and 2774 s of CPU at tt, ss and ff, with other simulations sharing the machine. The first four-run bench took 2315 s at ss on a quieter machine, so the saving of section 7.5 does not show in these runs.

### 7.8 Regulated ring at the crossings

The `dco` bench on the regulated ring was run once at slow and cold (ss, −40 °C, the settings of `make crossings`) with the bench at a38e193 on the first reference, schematic. The ring never oscillated, and the bench stopped with no frequency in its first band window, so every row there has no figure. With the ring held, the regulated node stood at 380 mV 120 ns after `pll_en` against 578 mV at ss, 85 °C, and after the enable it fell to 170 to 280 mV. The first reference did not reach its level at that crossing, which fits the start that latched low in section 7.4. The other three crossings and the doubled-wire runs of the regulated ring have not been run.

On the rebuilt reference and the regulator's start fix (`dco` bench at 54f4c91, schematic, the settings of `make crossings` run by `signoff sim`) the bench meets every row at slow and cold and at fast, hot and low, as listed below. The two passive crossings have not yet been run on it. At twice the wire load (`--at wire_scale=2`, 54f4c91) every row holds at ss and ff as well: band 127 reaches 4.59 and 7.93 GHz, band 0 starts at 0.623 and 1.496 GHz, the overlap is 71.4 and 76.6 %, the fine margin 89.3 and 96.3 codes, the DC pushing 0.0067 and 0.0115 % a mV and the stepped pushing 0.0047 and 0.0089 % a mV. The run at tt has not been made.

| Row | Limit | ss, −40 °C | ff, 85 °C, 0.665 V |
|---|---|---|---|
| dco_low | ≤ 2.0 GHz | 0.713 GHz | 1.336 GHz |
| dco_high | ≥ 4.0 GHz | 5.51 GHz | 7.22 GHz |
| band_overlap | ≥ 25 % | 54.5 % | 78.6 % |
| dco_start_top | ≤ 2.0 ns | 0.913 ns | 0.674 ns |
| dco_fine_margin | ≥ 32 codes | 67.3 codes | 98.8 codes |
| dco_push_dc | ≤ 0.03 % a mV | 0.0094 | 0.0187 |
| dco_push_step | ≤ 0.03 % a mV | 0.0079 | 0.0161 |
| dco_gain_flat | ≤ 15 % | 2.18 % | 1.01 % |
| dco_fine_step | ≤ 2.0 ns | 0.823 ns | 0.386 ns |
| dco_fine_tail | ≤ 5 % | 2.15 % | 1.16 % |
| dco_power | ≤ 2.5 mW at tt | 1.13 mW | 2.03 mW |

### 7.9 Regulator on the first reference

The regulator bench (`ldo`) ran at ss, tt and ff with the first reference block (779d5e3) in place, on the schematic, with the regulator of 4ea27f6 to 0ef42c6. Four faults showed.

| Fault | Figures | Cause | Fix |
|---|---|---|---|
| The node oscillated while the ring was held | 181 mV at tt and 249 mV at ff before the enable, held loop at −47° and −57° | the 36 µA floor was the pass device's whole load, and its pole fell below the crossover | floor raised to 288 µA: 86°, 56° and 48°, the held node still within 2.3 mV |
| Line and load regulation at ss | 422.9 mV/V and −5.27 mV at the top band, loop gain 7.3 dB | the set point of 0.618 V leaves 47 mV across the pass device on 0.665 V, and the reference block alone moves 169 mV/V at ss | open, the ring still runs at 5.04 GHz at the top band at ss, so the set point there has room to fall |
| The node follows a fast supply step | 8.1 to 8.8 mV at the peak after a 10 mV step, 2.9 mV still after 4 ns at tt | the reference's output moves 8.7 mV on the step and settles over about 4 ns, and the regulator follows it within 0.2 mV in 1.8 to 3.9 ns, except after the step up at ss | open, in the reference block |
| The ring's start read 13.7 ns at ff | frequency 0.8 % high after every reference edge | the samplers kick the ring, which a single period shows and a reference cycle averages out | the start is read over reference-cycle windows, 4.0 to 4.5 ns |

The slow power-up (`make ldo-start-long`, supply ramped over 400 ns) ends far from the set point at ss and ff, as listed below. The start pulses that short the tail, DAC and reference filters end about 60 ns after `en`, while the supply is still near a seventh of its value, so the filters then settle with their microsecond time constants. At 500 ns the amplifier's output still stands near its upper limit with the set point above the node, and the set point is still moving.

| Corner | Node | Error to the set point | Ring | Drift over the last 16 ns | Run |
|---|---|---|---|---|---|
| ss | 0.427 V | 33.2 mV | 1.989 GHz | −1.77 % | `make ldo-start-long` at 979db65, ss |
| ff | 0.465 V | 71.0 mV | 4.104 GHz | +0.13 % | `make ldo-start-long` at 979db65, ff |

### 7.10 Regulator's filters at slow and cold

At ss and −40 °C the regulator never started in the reference's bench (`vref` at 4cbe5d0, schematic): the ring node stayed at 0.3 mV for the whole run, and the DAC drew 47 µA. The shorts across the tail and DAC filters were two-fin RVT pass gates on a node near 0.45 V, so at that crossing neither side conducted well, and the tail's gate stood at 0.35 V against 0.445 V on its diode when the 60 ns start pulse ended. The amplifier then had almost no tail current, and its gate would have crept up over the 3.6 µs filter. Fix: eight-fin LVT shorts and a start pulse of about 90 ns (130 ns at ss), since the diode itself settles near 80 ns at slow and cold. The tail gate now ends 1.4 mV under its diode, and the ring node stands at 0.577 V at code 0 in the same bench (8a1ac98). The small-signal decks of the `ldo` bench still stop at that crossing on a collapsed time step in their operating point (`loop_top`, 8a1ac98), so its rows there have no figure.

### 7.11 Fine range on the rebuilt reference

With the rebuilt reference the regulator holds its set point at code 255 at ss, where the first reference had left it in dropout. The code's whole swing on Rset then reaches the ring. The model bench had measured a fine range of 12.9 % at ss with the first reference, against 9.8 % for the ring on its header, and 140 Ω was not run on the rebuilt reference. A wider range coarsens the fine code against the loop's proportional step, and the bandwidth over the sub-code offset already reached 10.2 MHz at ss and 10.3 MHz at ff (`model` bench at 6e1e62e, first reference). Fix: Rset cut from 140 to 105 Ω. The least fine range is then 12.0 % at ss and 10.9 % at ff (`dco` bench at 8a1ac98), which is still wider than the header ring's, and the bandwidth row has not yet been run on it.

### 7.12 Pushing on the rebuilt reference

On the rebuilt reference and regulator (`dco` bench at 8a1ac98, ss, schematic) every row of the regulated DCO is met at ss. The DC pushing falls from 0.066 to 0.0081 % a mV, the pushing 30 to 50 ns after the step from 0.061 to 0.0061 % a mV, and the fine step's tail is 1.5 %. The `ldo` bench at the same commit meets its line rows (70.5 and −47.5 mV/V) and its load row (−0.90 mV) at ss, where the first reference had missed all three, and its node moves 6.2 and 6.6 mV at the peak after a 10 mV step against a stretch goal of 5 mV.

At tt (`dco` bench at 54f4c91, which changes only the model bench) every row is met as well: DC pushing 0.0164 % a mV, 0.0132 % a mV 30 to 50 ns after the step, fine step 0.51 ns with a 1.8 % tail, and 1.59 mW for ring, regulator and reference. A capacitor of 2 pF from the regulator's pass gate to the supply, tried so that the gate would follow a fast supply step, raised the node's peak after the 10 mV step from 6.2 and 6.6 mV to 6.7 and 7.2 mV at ss and cut the low-current phase margin from 74.8° to 68.6° (`ldo` bench at 0d671a3 with the capacitor added, not kept), so it was left out.

### 7.13 Model bench on the dco bench's new supply runs

The first `model` bench run on the rebuilt blocks (8a1ac98) stopped at tt and ff after its DCO table, 30 minutes into each run, with a type error. The model's supply runs read their step time and windows from the `dco` bench, whose supply runs had moved to a step time for each run and windows counted from the step. Fix: the model's supply runs keep their own step time and windows (`SUPPLY_STEP`, `SUPPLY_DC` and `SUPPLY_FAST` in `benches/modellib.py`), and the settling test takes them (54f4c91).

### 7.14 Regulator bench's operating point at ff

On the rebuilt reference the `ldo` bench stops at ff (54f4c91, schematic): the operating point of its small-signal deck `loop_top` fails in gmin stepping, source stepping and the transient operating point, with NaN on the reference's amplifier node `xvref.ad` and the trouble reported at `vring`. The deck converged at ss (8a1ac98) and at tt (54f4c91), and at ff with the first reference (0ef42c6). A 10 GΩ shunt on every node, a smaller gmin, more iterations and a nodeset of the reference's output did not help. The reference's own bench dropped its noise analysis for the same kind of failure (section 7.4). Open: the reference's operating point needs a cause, most likely in its start circuit, before the bench's rows at ff have figures again.

### 7.15 Slow power-up on the rebuilt blocks

With `pll_en` high through a 400 ns supply ramp (`ldo_long` bench at 54f4c91, ss, schematic) the ring node stands at 0.070 V at 500 ns, 54 mV of regulation error is left, and the amplifier's output sits at 0.56 V, so the run reads as latched. The start pulses of the reference and the regulator run from `en` and end while the supply is still low, as on the first reference (section 7.9). Open: the start pulses need to follow the supply, for example from a supply-good detector, or the product must assert `pll_en` only once the supply is up, which the datasheet must then state.

### 7.16 Model rows on the rebuilt blocks

The `model` bench on the rebuilt reference, the regulator's start fix and Rset of 105 Ω (54f4c91, schematic) gives these figures. At ss the relock takes 109 cycles (8 to 12), the peaking is 0.515 dB, and the new row `supply_step_hold` is met: a 10 mV step either way holds the lock flag for the whole 80 µs. The fast pushing there is 0.17 and 0.14 % a mV up and down with a settling time constant of 4.1 ns, against 0.41 % a mV and 5.9 ns on the first reference. The bandwidth row is still missed at ss, at 10.24 MHz (4.22 to 10.24 MHz over one to two steps and every sub-code offset). The model's fine range at the 4.0 GHz code is 12.8 %, so the cut of Rset did not bring it near the header ring's 9.8 %: the first reference had left the top of the fine range in the regulator's dropout, and with the rebuilt reference the whole swing reaches the ring. Rset near 80 Ω would give about 9.8 %, and has not yet been run.

At ff the bench stopped after its supply runs: the supply step's settling "has no single time constant", because with the rebuilt blocks the fast part at ff is small (0.022 % a mV in the `dco` bench's half cycle after the step) and the residual's first moment came out negative. The fit needs a rule for a step with no measurable fast part. At tt (same commit) the relock takes 109 cycles, the peaking is 0.70 dB, a 10 mV step is held for 80 µs with 0.11 % a mV of fast pushing and a 1.1 ns time constant, and the jitter row is met at 4.24 ps, while its stretch limit of 4 ps is missed. The bandwidth row is missed at tt as well, at 10.85 MHz, with a fine range of 13.5 % at the 4.0 GHz code, so `bandwidth_tt` misses too. The bench took 4242 s of CPU at tt on a shared machine.

### 7.17 Sign-off on a ring that the top level does not carry

The clean-clone CI run at e84dc1b ended in SIGNOFF FAIL after 8505 s of wall time and 37060 s of CPU. The `model` bench, then on the regulated ring, had not finished at tt after signoff's 60 minutes: its table runs, supply runs and noise runs ran one after another, and each of its seven ring decks spent 128 ns at a 4 ps step before the enable, most of each deck's cost. The jitter row then had no figure. The two model faults, which change the header ring that no deck of that bench holds, reran the same bench at tt, and one of them ran out of time as well. The cause lay deeper than the bench's cost: the specification's DCO and loop rows judged the regulated ring, which the top level `ikadro` does not carry, so the product's own ring had no model row and its faults could catch nothing. Fix: the `dco` and `model` benches judge the ring on its header again, and the regulated DCO's rows, with the specification's DCO and loop limits repeated as project rows, move to the `dco_reg` and `model_reg` benches. On `model_reg` both table runs start from one shared pre-roll (Ikadro loop model, section 4.10), and at tt the noise runs go beside the supply runs. `signoff sim` at tt after the change gave the header ring's bf7ecc2 figures on both benches (`dco`: 0.928 to 6.85 GHz, 55.5 %, 0.693 ns; `model`: relock 73 cycles, bandwidth 4.303 MHz, peaking 0.534 dB, jitter 2.229 ps, 1204 s of CPU).
