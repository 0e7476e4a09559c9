# Ikadro

Ikadro is a 2.0 to 4.0 GHz all-digital clock generator for an edge SoC, designed at transistor level on the ASAP7 predictive FinFET kit at 0.7 V. It multiplies a 250 MHz reference by an integer N from 8 to 16 in a ring DCO that runs at the output frequency, with no divider. A frequency loop built on a TSPC cycle counter sets the band and the harmonic and is then gated off. A phase loop takes over, and its TDC is the ring itself: eight StrongARM latches sample the eight ring phases at each reference edge, a step of 31.25 ps at 4.0 GHz. A PI filter in the SystemVerilog logic turns the phase error into the DCO's fine code.

## 1 Block diagram

```
 ref_in ─► refrx ─► ref ─┬──────────────────► sampler x8 ─► q[7:0] ─────┐
                         ├─► counter (retimer) ─► count[5:0], half ─────┤
                         └─► logic clock                                ▼
 bias ─► vbp ─► dco ◄── band[6:0] fine[7:0] dco_en ◄── ikadro_logic (SV) ◄─► register bus
                 │ p[0:7]                    cnt_en ◄──┘
                 ├─► sampler k compares p[k] with p[k+4]
                 ├─► phase buffers (p0 to counter, p4 to outbuf, six dummies)
                 └─► outbuf ─► clk_out
```

| Block | File | Function |
|---|---|---|
| refrx | `analog/refrx.sp` | AC-coupled self-biased receiver of the 250 MHz reference |
| dco | `analog/dco.sp` | four-stage pseudo-differential ring, 128 capacitor bands, 8-bit current DAC |
| sampler | `analog/sampler.sp` | StrongARM latch with NAND SR latch, eight instances |
| counter | `analog/counter.sp` | gated six-bit TSPC counter with retimed capture of the count and a half-cycle flag |
| bias | `analog/bias.sp` | beta-multiplier current reference for the DAC |
| vref | `analog/vref.sp` | supply-independent reference for the ring's regulator, filtered, precharged and buffered |
| ldo | `analog/ldo.sp` | ring supply regulator with the fine-code current DAC into its series resistor |
| dcoreg | `analog/dcoreg.sp` | the ring with the cut bank on the regulated node, run by the `dco_reg` and `model_reg` benches |
| outbuf | `analog/outbuf.sp` | tapered output buffer into a 20 fF clock root, its enable retimed and latched while the clock is low |
| top level | `analog/ikadro.sp` | blocks, phase buffers, kit-cell code drivers and wire loads |
| logic | `rtl/*.sv` | sequencer, band search, gain trim, loop selector, frequency loop, PI filter, lock detection and registers |
| loop model | `model/*` | event-driven C++ model of the loop around the Verilated logic |
| measurement | `measure/*` | C++ lock, phase-spacing, jitter, spur and agreement measurement from edge times |
| bring-up | `bringup/*` | C++ firmware that starts, locks and moves the clock through the register bus, run on the loop model |

## 2 Results

Every figure below comes from the schematic (ASAP7 models, stated wire loads, no layout) and names the bench and corner that printed it. Nothing has been extracted, because no analog block is drawn on ASAP7. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 85 °C, passives 20 % high) and ff (0.735 V, −40 °C, passives 20 % low).

The analog top level `ikadro` carries the ring on its fully-on header (`dco`). The regulated DCO (`vref`, `ldo`, `dcoreg`) is built and measured as separate blocks and is not in the top level. The specification's rows therefore judge the ring that the top level carries, through the `dco` and `model` benches, and the regulated DCO is held to rows of the project's own configuration, through the `dco_reg` and `model_reg` benches, which repeat the specification's DCO and loop rows on it. The loop and model figures of this section were taken on the ring on its header at the commits named. The regulated DCO's own figures follow the DCO tables below and fill the datasheet's section 8. On the model, the regulated ring misses the bandwidth row's limits at 10.85 MHz at tt and 10.24 MHz at ss (`model_reg_bandwidth`), and meets the jitter row at 4.24 ps at tt against its 4 ps stretch limit (Ikadro design failures, section 7.16).

The closed loop at N = 16, with every analog block on transistors and the logic in `d_cosim`, is summarised below. Each run is the whole transistor run of the `loop` bench at a 4 ps largest step, with the phase loop's gains set from the deck's own DCO gain for 0.13 DCO cycle of correction a cycle of error and Ki = Kp/64. The DCO search runs on the ring's short deck, its preset is corrected by one open-loop walk of the whole deck, and the run starts nine reference cycles after power-up and is cut to 48 reference cycles after the quarter-cycle phase step. Every figure comes from the clean-clone CI run at bf7ecc2.

| Figure | tt | ss | ff |
|---|---|---|---|
| Lock at N = 16 | locked | locked | locked |
| DCO preset from the search, band and fine code | 111, 155.8 | 125, 149.4 | 81, 110.6 |
| Walk's frequency offset at the search's code | 0.88 MHz | 1.66 MHz | 0.83 MHz |
| Fine code after the walk | 155.1 | 148.2 | 110.1 |
| Offset at the run's code, before the step and from the hold window | −0.06 and −0.56 MHz | 0.30 and −0.27 MHz | −1.07 and −0.91 MHz |
| Start error against the target threshold | 72.8 ps | 58.7 ps | 47.4 ps |
| Settling time into 10 ps of the final mean | 56 ns | 60 ns | 48 ns |
| Overshoot past the final mean | 5.09 % | 3.95 % | 8.38 % |
| Locked phase error, mean of the last 32 cycles (about the samplers' own threshold) | −17.5 ps | −21.5 ps | −13.2 ps |
| DCO cycles in each reference cycle | 16 in every cycle | 16 in every cycle | 16 in every cycle |
| Supply power in lock at 4.0 GHz | 1.54 mW | 0.96 mW | 2.53 mW |
| CPU time of the DCO search, the walk, the run and the threshold deck | 126, 157, 1003 and 168 s | 119, 150, 991 and 153 s | 130, 172, 1125 and 155 s |
| Closed-loop cost, projected to 300 ns | 4.41 s a ns, 22.1 min | 4.38 s a ns, 21.9 min | 4.96 s a ns, 24.8 min |
| Model's repeat of the run: settling, model against transistors | 54.3 against 53.0 ns, 2.5 % apart | 55.5 against 57.5 ns, 3.5 % apart | 39.2 against 42.2 ns, 7.1 % apart |
| Model's repeat of the run: overshoot after averaging over one limit cycle | 1.12 against 2.65 %, 58 % apart | 1.30 against 0.96 %, 35 % apart | 3.94 against 4.17 %, 5.4 % apart |
| Model's repeat of the run: overshoot of the raw errors | 4.04 against 6.06 % | 4.79 against 3.96 % | 9.18 against 9.02 % |
| Limit cycle in the hold window, model against transistors | 6 against 11 cycles, 6.5 against 8.3 ps peak to peak | 6 against 7 cycles, 6.8 against 6.3 ps peak to peak | 12 against 9 cycles, 6.6 against 6.5 ps peak to peak |
| Reference spur at 4.0 GHz on `clk_out`, from the hold window (stretch row, at most −35 dBc, judged at tt) | −42.5 dBc (598.6 fs of time-interval error at 250 MHz) | −40.7 dBc (731.6 fs) | −44.9 dBc (452.7 fs) |

The reference spur is the 250 MHz component of the time-interval error of the rising `clk_out` edges over the 32-cycle hold window, fitted with a Hann weight so that the limit cycle's tones do not leak into it, and given as one sideband of narrow-band phase modulation. It comes from the clean-clone CI run at b64bac9, whose lock, settling, overshoot and power figures equal those at bf7ecc2. Its agreement was 2.50, 3.49 and 7.86 % in settling and 57.6, 35.2 and 6.33 % in overshoot at tt, ss and ff.

The figures moved from the run at 8220cf4 (start error 72.2, 63.3 and 63.7 ps, overshoot agreement 42, 115 and 100 %) because the DCO's enable tapers and the output buffer's latches changed the whole deck's preset and start. The overshoot agreement now meets the 20 % row at ff alone, and the row stays open (`doc/failures.md`, section 4.5). The whole 300 ns run (`make loop-full`) was last made with the earlier bench at Kp of 0.115: it locked from 75.0 ps, settled in 60 ns with 3.31 % of overshoot, held a final mean of −16.8 ps with 16 DCO cycles in every reference cycle, and drew 1.54 mW in 3727 s of CPU. It has not been run at the trimmed gain.

The loop model is summarised below. Its parameters come from the `model` bench's own block runs at each corner: a DCO table fitted from two transistor runs of the ring's short deck, the DAC and band settling, the thresholds of the eight samplers with the mismatch of seed alder, the counter's retimer point and load delay, and at tt the ring's noise by the noise bench's method. The model then runs the Verilated logic in its automatic mode, from calibration of every N to lock. Relock is the worst of the 72 moves between N = 8 and 16, counted from the write of N to the first reference cycle from which the lock flag holds and the phase, with the phase loop running, stays within one TDC step for 64 cycles. Bandwidth and peaking are the worst of N = 8, 12 and 16, of a sinusoidal reference phase modulation of one, one and a half and two TDC steps peak, the range in which the detector has more than two levels and the gain trim sets the bandwidth, and of the lock point's sub-code offset (0 and 1/8 to 7/8 of a fine code, as the DCO's frequency offset with its gain unchanged). The offset and amplitude that set each are given with it. Every model figure is a model figure on schematic block parameters.

| Figure | tt | ss | ff |
|---|---|---|---|
| Relock, worst move | 73 cycles (16 to 8) | 111 cycles (8 to 11) | 109 cycles (12 to 13) |
| Bandwidth, least over one to two steps and every sub-code offset | 4.30 MHz (N = 12, one step, 2/8 code) | 4.51 MHz (N = 16, one step, 6/8 code) | 4.45 MHz (N = 8, one step, 5/8 code) |
| Bandwidth, greatest over one to two steps and every sub-code offset | 9.12 MHz (N = 16, one step, 3/8 code) | 8.74 MHz (N = 16, one step, 2/8 code) | 8.01 MHz (N = 16, one step, 5/8 code) |
| Peaking, worst over one to two steps and every sub-code offset | 0.52 dB (N = 16, one step, 3/8 code) | 0.52 dB (N = 16, one step, 2/8 code) | 0.53 dB (N = 16, one step, 6/8 code) |
| Lowest modulation that trips the selector at two steps peak | 26.9 MHz | 26.9 MHz | 26.9 MHz |
| Bandwidth at half a step, N = 8, 12 and 16 | 8.7, 9.5 and 9.5 MHz | 9.1, 9.3 and 10.7 MHz | 10.1, 9.5 and 9.3 MHz |
| Bandwidth at a quarter step, N = 8, 12 and 16 | 15.8, 18.7 and 19.0 MHz | 18.1, 18.5 and 21.4 MHz | 19.8, 18.7 and 18.2 MHz |
| Peaking at a quarter step, worst | 1.05 dB | 1.57 dB | 1.35 dB |
| Start-up, enable to lock at N = 16 | 2159 cycles | 2007 cycles | 2135 cycles |
| Integrated jitter at 4.0 GHz, 10 kHz to 100 MHz, of the run with device noise, limit cycle included | 2.23 ps | | |
| Noiseless run (limit cycle and fine quantization, not random jitter) | 2.26 ps | | |
| Random part by source through a linear loop matched to the two-step bandwidth at N = 16 (6.50 MHz) | 0.71 ps: stage PMOS 32 %, cross-coupled pairs 30 %, stage NMOS 27 %, header 5 %, DAC 3 %, reference 3 % | | |

Below one step the detector's gain is set by the limit cycle, so the transfer at a quarter and half a step follows the loop's latency rather than the trimmed gains. These figures are reported beside the rows and judged by none. The random part is an estimate: each source's spectrum, from the impulse sensitivity function and `.noise`, is integrated through a linear loop (Kp, Ki = Kp/64 and two cycles of delay) whose gain puts its −3 dB point on the model's two-step bandwidth at N = 16. The bang-bang loop in lock has a higher small-signal gain, so the split overstates the random part. The noisy run is lower than the noiseless one, because the noise dithers the limit cycle. The figures come from the clean-clone CI run at bf7ecc2 of the `model` bench, which took 733, 518 and 591 s of CPU at tt, ss and ff, of which the bandwidth sweep over sub-code offsets, with its search for the lowest trip, takes about 24 s a corner (Ikadro loop model, section 4.3), except the relock row. Its tt and ss figures are from the clean-clone CI run at b64bac9 after the table repair of a move without lock and the lock flag's clear on a move (Ikadro design failures, sections 4.16 and 4.17; every other model figure was the same in both runs). Its ff figure is the worst relock recorded at ff on the present logic: the move from 12 to 13 of the bring-up firmware on the loop model, counted from the write of N to the read that saw the lock flag (`make bringup` at 7d1742b, on the logic bench's DCO tables, without noise). Every −3 dB point lies far below the lowest trip. The jitter by source is plotted in `doc/img/jitter_by_source_tt.png`.

Beside these rows the `model` bench measures the ring's supply pushing at its 4.0 GHz code, 0.264, 0.274 and 0.237 % a millivolt at tt, ss and ff, and runs a ±10 mV supply step, a drift of 32 fine codes either way and a supply tone, without changing any row (Ikadro loop model, sections 4.7 and 4.8). A 10 mV step drops lock at every corner, the relock after −10 mV takes 238 to 254 cycles, past the relock row's 200, and the bandwidth at the new code reaches 13.2 MHz, since the gain is trimmed only at calibration. A drift of 32 codes holds lock but moves the bandwidth to between 3.83 and 10.50 MHz. At tt the jitter row's 5 ps allows a supply tone of 0.235, 0.221, 0.201 and 0.616 mV at 1, 5, 20 and 50 MHz. These figures come from the same CI run, as model figures on schematic block parameters. A bisection to 0.25 mV finds the supply step that the lock flag holds for 2048 cycles: up to +1.75, +1.50 and +1.75 mV and −1.50, −1.50 and −1.75 mV at tt, ss and ff, while a step 0.25 mV larger drops the flag, sets the loss-of-lock error and relocks in 109 to 145 cycles (clean-clone CI run at b64bac9). The ring's pushing of about 10 MHz a millivolt against the proportional path's reach of about 12.6 MHz sets this limit of the unregulated DCO, and the datasheet states it (Ikadro datasheet, section 4.4).

The logic's own benches are listed below.

| Bench | Result |
|---|---|
| `logic`, self-checking testbench on the model, at the DCO tables of tt, ss and ff | 3111 checks, 0 failures |
| `reset`, Icarus reset test | 284 output and read-back bits checked, 0 unknown |
| `rtl-test`, unit testbenches | 7 testbenches, 0 failures |

The bring-up firmware (`make bringup`, `bringup/`) drives the loop model through the register bus alone, as SoC firmware would (Ikadro bring-up). It powers up and calibrates, makes 19 moves of N in both directions (8 to 16, 16 to 8, 12 to every other N and back), checks that writes of N = 7 and 17 and a band override above the top enabled band are refused with the request bit while the lock holds, and reports the band run-out. On the logic bench's DCO tables (model, no noise, `make bringup` at 7d1742b) power-up takes 1945, 1993 and 1979 cycles at tt, ss and ff, every move relocks in 73 cycles except 12 to 15 at ss and 12 to 13 at ff (109 cycles), and at ss N = 16 with the top enabled band lowered to 123 (3.759 GHz at fine 255) raises the run-out bit 46 cycles after the write, with the relock at N = 16 in 72 cycles once the band is restored. `make test-bringup`, part of `make test`, fails on a relock past 200 cycles, on a lock flag read while the DCO is off N, on a missed run-out or refusal, and on a missing DCO table (340 checks in 0.2 s). The datasheet is `doc/datasheet.md`.

The loop bench then repeats the transistor run on the model, from the same register writes, the offset at the run's code measured on the run's own edges before the step, the measured start error and the DCO gain of the search's point run. Its parameter file holds the preset band alone, as a line through the point run's frequency and gain. The DAC and band settling, the ring's start and the receiver's delay come from the bench's own walk, which steps the fine code by 64 codes and flips the band's lowest bit after its last judged edge, and the sampler and retimer thresholds come from the model bench's threshold deck with the mismatch of seed alder. Both runs are averaged over one limit cycle before settling and overshoot are taken, and the raw overshoot and the hold window's limit-cycle period and peak to peak are printed beside them. Settling agrees within the specification's 20 % at every corner. Averaged over one limit cycle the transistor run overshoots by 1.0 to 4.2 % of the step, and the model differs from it by at most 1.0 ps, which is 5.4 to 58 % of the transistor figure. The overshoot row stays open after three recorded attempts at the trimmed gain (`doc/failures.md`, section 4.5). At tt and ss the ring keeps slowing after the step, by 0.5 and 0.6 MHz by the hold window, which a model with one offset cannot follow. At ff the two offsets lie within 0.2 MHz.

The logic goes through the kit's stock OpenROAD flow at 250 MHz with `make flow`, and the `flow` bench runs the same script. Synthesis maps on the slow library, and every later step repairs and times at the kit's slow (SS, 0.63 V, 100 °C) and fast (FF, 0.77 V) libraries together, with the SDC's 5 % early and late derate on cells and wires. The flow keeps its stages in `build/flow` and starts afresh whenever the RTL or one of its own inputs (configuration, SDC, global routing and report scripts) has changed since its last finished run, so a second run only redoes what ORFS finds out of date. RVT cells alone missed the half-period path from the falling-edge register of the sampler word at the slow corner, so the flow may use LVT and SLVT cells (Ikadro design failures, section 6.2). The figures below, after routing and parasitic extraction, come from the `flow` bench in the clean-clone CI run at b64bac9, after the lock flag's clear on a move changed the RTL. The split of cells by threshold flavour is from the run at f3e03b5, which was not repeated. `flow/plot_layout.py` draws the routed block in `doc/img/logic_layout.png`.

| Figure | Value |
|---|---|
| Worst setup slack, slow and fast | 59.7 ps and 472.4 ps |
| Worst hold slack, slow and fast | 62.0 ps and 20.0 ps |
| Violations left by the detailed router | 0 |
| Cells, without fill, decap and taps | 13435 (13499 at f3e03b5, of which 1436 flip-flops, 11183 RVT, 644 LVT and 1672 SLVT) |
| Cell area and utilisation of the core | 1749 µm², 41.4 % with the taps |
| Core and die | 4276 µm² and 4555 µm² (67 µm square) |
| Power at 250 MHz, slow corner, inputs toggling once in ten cycles | 1317 µW, of which 143 µW leakage (1124 and 167 µW at f3e03b5) |
| Flow time | 1428 s of wall time and 3472 s of CPU on four threads (CI at b64bac9, beside the other benches) |

Six planted faults show that the benches catch a slip that a designer could make. Each is a patch under `tests/faults/` whose first lines say that it is a deliberate test bug. signoff applies it to a copy of the project, runs the fault's build step if it has one, and reruns the named row at every corner of that row. A fault is caught when an item of the row goes from met to missed. The two model faults aim at the project row `bandwidth_tt`, the bandwidth row's limits at tt alone, so each reruns one model bench. The faults and their figures from the clean-clone CI run at b64bac9 are listed below.

| Fault | Slip | Bench and row | Figure with the fault | Outcome |
|---|---|---|---|---|
| `header_length` | DCO supply header `Nhead` drawn at L = 40 nm instead of 20 nm | `model`, `bandwidth_tt` | 3.955 MHz at tt (CI at b64bac9, and `signoff sim` of a patched copy of 639d43e) | caught |
| `dac_mirror` | fine DAC's bias mirror `Nmir` drawn with the 48 fins of its diode, 1 to 1 instead of 4 to 1 | `model`, `bandwidth_tt` | 4.06 MHz at tt; 4.04 and 4.49 MHz at ss and ff in `model` bench runs of the patched project at d2e9ed5 | not caught at any corner, listed in `signoff/pending` |
| `ldo_inputs_swapped` | regulator's amplifier inputs swapped, so its loop turns positive | `ldo_short`, `ldo_reg_error` | 582, 596 and 574 mV at tt, ss and ff (`signoff sim` on a patched copy at 54f4c91) | caught at every corner |
| `outbuf_latch_phase` | output buffer's enable latch clocked on the wrong phase (`in` and `in_n` swapped on its gates and its keeper's) | `outbuf`, `outbuf_pulse` | 0 % at tt, ss and ff | caught at every corner |
| `lock_count` | lock counter compared with 32 instead of 31, so the flag rises one error late | `logic`, `logic_bench` | 98 failed checks | caught |
| `leakage_eco` | leakage recovery on the routed block swaps every LVT and SLVT cell for its RVT twin and writes the routed database back without timing it | `flow`, `flow_setup` | −1132.8 ps at the slow corner | caught |

The longer header conducts less, so the DAC's share of the ring's supply and the fine range grow by half, and the least one-step bandwidth falls below 4 MHz (3.74 MHz at ss and 4.28 MHz at ff in CI at f3e03b5, when the fault ran every corner). The DAC's sources have only the header's drop across them, so the mirror's fourfold bias raised the DCO gain at the 4.0 GHz code by 31 % alone, the gain trim took it up, and the bandwidth row stays met, against 4.30, 4.51 and 4.45 MHz without the fault. Under this fault the model bench's threshold deck used to stop at ff on a collapsed time step, and since its repair (Ikadro design failures, section 4.18) the model bench runs at every corner with and without it. The layout fault's build runs on the copy's routed block (the copy carries `build/flow`), and the flow bench then redoes only the fill and the final report.

The DCO on its fully-on header, which the top level and the transistor loop carry, is summarised below. Its figures come from the `dco` bench at the commits named. The range and overlap come from the short sweep (bands 0, 63, 64, 95, 96, 126 and 127, one reference cycle a band and fine end, with the samplers clocked at 250 MHz on the whole top level). The crossings are listed in `doc/failures.md`, section 3.7, and every block's shortest case there in section 5.1.

| Figure | tt | ss | ff |
|---|---|---|---|
| Range, band 0 fine 0 to band 127 fine 255 | 0.928 to 6.85 GHz | 0.517 to 4.48 GHz | 1.78 to 10.4 GHz |
| Least band overlap, as a share of a fine range | 55.5 % | 48.0 % | 65.0 % |
| Largest band step (at the top band) | 4.13 % | 4.95 % | 3.18 % |
| Least fine range | 9.07 % | 9.28 % | 8.43 % |
| Fine margin with a linear LSB (half the fine range less half the step) | 70.8 codes | 61.2 codes | 81.6 codes |
| Fine margin on the measured fine curve | 48.6 codes | 33.5 codes | 67.6 codes |
| Supply pushing at the 4.0 GHz point, vdd −10 and +10 mV | 0.265 and 0.259 % a mV (10.8 and 10.5 MHz a mV) | 0.267 and 0.268 % a mV (11.1 and 11.1 MHz a mV) | 0.240 and 0.232 % a mV (9.8 and 9.5 MHz a mV) |
| Supply drift that the fine margin covers | 3.4 mV | 2.3 mV | 5.1 mV |
| Start at band 127 fine 255, enable midpoint to four cycles in phase order | 0.693 ns | 1.044 ns | 0.461 ns |
| Release of p0 after p4 at the start | 0.18 ps | 1.14 ps | −0.06 ps |
| Largest carry step against its neighbours | 0.84 | 0.86 | 0.79 |
| Band and fine code for 4.0 GHz | 112, 74.6 | 126, 12.8 | 82, 72.4 |
| DCO gain there | 1.41 MHz a code | 1.31 MHz a code | 1.45 MHz a code |
| Full-scale fine step settled within 2 % | 0.020 ns | 0.046 ns | 0.066 ns |
| DCO power at 4.0 GHz (top level) | 1.34 mW (1.53 mW) | 0.83 mW (0.95 mW) | 2.22 mW (2.55 mW) |
| Bench CPU time | 1107 s | 1030 s | 1266 s |

The rows of the range, overlap, band step, fine range, both fine margins, the supply pushing, the drift and the start come from the clean-clone CI run of the `dco` bench at bf7ecc2, on the schematic, which took 372, 332 and 463 s of CPU at tt, ss and ff. Every other figure in this table is from the clean-clone CI run of the `dco` bench at 8ebd23c, before the enable tapers, which leave the running ring within 45 ppm. Since then CI runs the short sweep alone, and the rows from the carry step down come from `make corners`, which sets `DCO_DETAIL=1`.

The 4.0 GHz point of these rows is the band the short sweep interpolates for 4.0 GHz at fine 128 (112, 126 and 82 at tt, ss and ff). One run there measures the fine curve at codes 0, 64, 128, 192 and 255 and steps the whole top level's supply by 10 mV each way with the codes held, each window inside one half of a reference cycle, since a sampler that holds a decision slows the ring. The pushing row gives both sides. The measured margin is read on a monotone cubic through the five codes, with every swept band taken to have that shape between its own measured ends. Its worst target lies halfway between the mid-code frequencies of two adjacent bands, where the band search may keep either, and the margin is the distance from that target's code to the nearer rail. At ss it stands just above the 32 codes that the gain trim needs (Ikadro design failures, section 3.10). The drift row divides the margin, as a share of the frequency, by the worse side of the pushing. The start case enables the ring from its held state through the top level's kit buffer with a 200 ps edge on `dco_en`, at the fastest code, where the start race is shortest. The release is the mid-rail crossing of the hold devices' gates, and the `dco_start_top` row allows 2 ns, half a reference cycle. The `model` bench prints the DCO gain, the carry step at fine 127 to 128, the DAC settling and the DCO power at its own 4.0 GHz point at every corner. The `dco` bench runs this ring again, and at tt it gave the same range, overlap and start figures as the table (`signoff sim` at tt of the change made in 639d43e).

The regulated DCO, the ring with the cut bank on its regulator and reference, is summarised below. The `dco_reg` bench runs it, and the project's rows hold its range, overlap and start to the limits of the specification's DCO rows and `dco_start_top`, and its fine path and supply rejection at the 4.0 GHz code. Each column comes from one `signoff sim` run of the bench on the schematic, at 8a1ac98 for ss and ff and at 54f4c91, with the same blocks, for tt, when it was named `dco`. The fine margin is read on the measured fine curve, and the pushing is taken from 10 mV supply steps at the band interpolated for 4.0 GHz at fine 128. The datasheet's section 8 gives the reference's and the regulator's rows.

| Figure | tt | ss | ff |
|---|---|---|---|
| Range, band 0 fine 0 to band 127 fine 255 (`dco_reg_low` ≤ 2.0 GHz, `dco_reg_high` ≥ 4.0 GHz) | 0.921 to 6.18 GHz | 0.625 to 4.83 GHz | 1.499 to 8.20 GHz |
| Least band overlap, as a share of a fine range (`dco_reg_overlap` ≥ 25 %) | 70.8 % | 66.7 % | 73.2 % |
| Largest band step | 3.62 % | 4.08 % | 2.95 % |
| Least fine range | 12.21 % | 12.00 % | 10.87 % |
| Start at band 127 fine 255 (`dco_reg_start_top` ≤ 2 ns) | 0.787 ns | 1.012 ns | 0.592 ns |
| Band for 4.0 GHz at fine 128 | 115 | 124 | 95 |
| Fine margin on the measured fine curve (`dco_fine_margin` ≥ 32 codes) | 88.5 codes | 83.1 codes | 91.8 codes |
| DC pushing, 10 mV up and down (`dco_push_dc` ≤ 0.03 % a mV) | -0.0151 and -0.0164 % a mV | -0.0081 and -0.0019 % a mV | -0.0105 and -0.0113 % a mV |
| Pushing 30 to 50 ns after a 10 mV step, up and down (`dco_push_step` ≤ 0.03 % a mV) | -0.0132 and -0.0119 % a mV | 0.0002 and -0.0061 % a mV | -0.0087 and -0.0079 % a mV |
| Pushing in the half cycle after a 10 mV step, worse side | 0.068 % a mV | 0.167 % a mV | 0.022 % a mV |
| DCO gain at fine 128, and its largest deviation over codes 32 to 223 (`dco_gain_flat` ≤ 15 %) | 2.01 MHz a code, 1.15 % | 1.92 MHz a code, 4.87 % | 1.85 MHz a code, 0.88 % |
| 32-code fine step to 90 % (`dco_fine_step` ≤ 2 ns) | 0.510 ns | 0.926 ns | 0.329 ns |
| Largest residual of that step from 4 ns on (`dco_fine_tail` ≤ 5 %) | 1.82 % | 1.52 % | 3.20 % |
| Regulated node and ring current at 4.0 GHz | 569.7 mV, 1.037 mA | 583.8 mV, 0.855 mA | 563.2 mV, 1.351 mA |
| Power of ring, regulator and reference (`dco_power` ≤ 2.5 mW at tt) | 0.591, 0.755 and 0.247 mW, 1.592 mW in all | 0.499, 0.623 and 0.231 mW, 1.353 mW in all | 0.761, 0.895 and 0.257 mW, 1.912 mW in all |
| Bench CPU time | 2333 s | 2390 s | 2578 s |

The other blocks are summarised below.

| Figure | Value | Run |
|---|---|---|
| Ring phase noise at 4.0 GHz, 100 kHz, 1 MHz and 10 MHz | −68.7, −92.9 and −113.7 dBc/Hz (an estimate from the impulse sensitivity function and `.noise`) | `noise` bench (`make noise`) at 21f4ecb, tt, band 111 fine 156, 1.54 mW of top-level power, 619 s of CPU |
| Phase noise at 1 MHz by source | stage PMOS 34.1 %, stage NMOS 32.1 %, cross-coupled pairs 26.6 %, header and bias 4.2 %, DAC 2.9 % | `noise` bench at 21f4ecb, tt |
| Phase spacing error at 4.0 GHz, worst of 20 mismatch seeds | 1.82 ps (tt), 1.70 ps (ss), 1.94 ps (ff) | `phases` bench, each corner, clean-clone CI run at bf7ecc2 |
| Phase spacing error with no mismatch | 1.49 ps | `phases` bench, tt |
| Ring frequency at a 1, 2.5, 4 and 5 ps largest step | 4005.7, 4003.9, 4000.5 and 3997.5 MHz; the 2 ps run stopped on a collapsed step (`doc/failures.md`, section 1.9) | `steps` bench, tt |
| Counter at its top case and at 0.6 GHz | every count and half flag right at tt, ss and ff; 6.625 GHz at tt and ff, 5.625 GHz at ss | `counter` bench, each corner |
| Counter capture, top case and 0.6 GHz | 347 ps and 3.34 ns after the reference edge (tt); at most 3.46 ns at any corner | `counter` bench |
| Counter power, running at the top case and gated | 33.7 µW and 8.7 µW | `counter` bench, tt |
| Reference receiver edges, 10 to 90 % | 11.7 ps rise, 10.9 ps fall | `refrx` bench, tt |
| Reference receiver delay and power | 29.6 ps, 3.2 µW | `refrx` bench, tt |
| Sampler decision on ±1 mV | right both ways, 85 ps to resolve | `sampler` bench, tt |
| Sampler aperture after its clock edge | 15.7 ps | `sampler` bench, tt |
| Bias current and settling | 20.4 µA, 0.35 ns | `bias` bench, tt |
| Output buffer edges into 20 fF plus 5 fF | 12.6 ps rise, 12.9 ps fall, 78 µW | `outbuf` bench, tt |
| Output buffer's shortest pulse over 32 enable and 32 disable offsets | 49.0 % of the period (tt), 48.3 % (ss), 49.4 % (ff) | `outbuf` bench, each corner, clean-clone CI run at bf7ecc2 |
| Highest `clk_out` from power-up with the ring held and `out_en` low | 0.001 % of the supply (tt), 0.001 % (ss), 0.002 % (ff) | `outbuf` bench, each corner, clean-clone CI run at bf7ecc2 |
| Output buffer delay and power, gated power | 43.3 ps, 78 µW, 2.7 µW | `outbuf` bench, tt |

The loop locks at tt, ss and ff, and the DCO, phase-spacing, output-buffer, lock, power, model, settling-agreement and logic rows are met at every corner where they apply. The flow rows are met in the flow run above. With every wire load doubled, the bandwidth at tt (3.93 MHz) and the lock at ss (locked phase 29.5 ps from the target) are missed (`doc/wire_study.md`). Every other open row stands in `signoff/pending` with its reason, and `doc/failures.md` keeps the failures met on the way. The tuning curves at three corners, the lock transient, the model's repeat of it at tt, the phase noise and the jitter by source are plotted in `doc/img/`.

## 3 Use

Two commands set up everything on a fresh machine of the project's kind and run it. The first runs the main job, the closed loop at N = 16 at the typical corner. The second builds everything, runs the project's own tests and then the whole sign-off.

```
make lock
make test
```

`make lock` prints the loop's figures and its agreement with the model, and exits non-zero while a row of the same bench is missed (section 2).

CI runs `.ci/run`, which installs what is missing, calls `make clean` and `make test` on a clean clone through `.ci/budget.py` and prints their wall and CPU time, with the share of the faults and the flow. Its budget is 200 minutes of CPU and 45 minutes of wall time on 8 cores before the faults and the flow, 250 and 55 with them, and it must land within 120 minutes on a machine of 2 cores. The last clean-clone run, at b64bac9, printed the lines below.

```
CI time: 3577 s wall, 17244 s user and 296 s system CPU on 8 cores
CI time with the faults and the flow: 59.6 min wall and 292.3 min CPU
Faults: 563 s wall after the rows, 5 runs of 1346 s in all
Flow bench: 1428 s wall and 3472 s CPU, beside the other benches
CI time before the faults and the flow: 50.2 min wall (the flow runs inside it) and 212.0 min CPU
```

That run misses the budget, by 4.6 minutes of wall time and 42 minutes of CPU with the faults and the flow, and by 5.2 and 12 without them. It shared the machine with four runs of the `model` bench outside CI for most of its time, with up to eleven processes on eight cores, and each bench's CPU rose with it: the transistor loop took 6.66 s of CPU a simulated ns at tt, against 4.41 s at bf7ecc2 and 5.94 s in a `signoff sim` run at 0e7dc52 beside two other simulations, and the flow took 3472 s of CPU against 2259 s at 71c8116. What was added since 71c8116 costs little: the bring-up test 0.2 s, the supply bisection under 0.2 s a corner, the spur measurement nothing measurable, and the threshold deck's 2 ps step about 16 s a corner in the loop bench and as much in the model bench. The faults took 563 s of wall time after the rows, against 1135 s at 71c8116, since the model faults rerun the model bench at tt alone. A clean-clone run with the machine to itself has not been made at b64bac9, so the budget is not shown to hold there. The previous run with the machine to itself, at 71c8116, printed 46.4 minutes of wall time and 204.5 of CPU.

The faults' CPU is the sum of their own runs' wall times, since no report keeps it apart. The run at f3e03b5 took 61.6 minutes of wall time, past the 55 allowed, because the flow ran on one thread (Ikadro design failures, section 6.4). No run on a 2-core machine has been made. At 204.5 minutes of CPU a perfect split over two cores would take about 102 minutes, so such a run would stand close to its 120-minute limit.

The run at 8220cf4, the first after the cost cuts, took 1858 s of wall time and 7431 s of CPU. Since then the dco bench's start-up and pushing runs, the outbuf bench's enable sweep and the model's supply, drift, tone and sub-code cases have added about 19 minutes of CPU: at bf7ecc2 the `dco` bench took 372, 332 and 463 s at tt, ss and ff, `phases` 335, 321 and 360 s, `model` 733, 518 and 591 s, and the `loop` bench's search, walk and run 1286, 1260 and 1427 s with 168, 153 and 155 s for its threshold deck.

Each bench's CPU a corner is listed below, before the cost cuts (the clean-clone CI run at 622e06c) and after them (the run above). Every row figure moved by less than its own resolution except where the next sentences say otherwise.

| Bench | Before, tt / ss / ff | After, tt / ss / ff | What changed |
|---|---|---|---|
| `loop`, DCO search, walks and run | 2240 / 2210 / 2502 s | 1222 / 1214 / 1359 s | one walk instead of up to three, the search's probes on the ring's short deck, a pre-roll of nine cycles instead of twelve |
| `loop`, model's part | 13 to 18 min a corner | 154 / 148 / 154 s | the model's repeat on the bench's own point run and walk, so only the threshold deck runs, instead of the model bench's two table runs and the threshold deck |
| `model` | 1208 / 835 / 975 s | 503 / 359 / 423 s | the DCO table, DAC, band, start and receiver runs and the noise runs on the ring's short deck |
| `dco` | 9 to 11 min a corner | 287 / 265 / 353 s | none, the sweep stays on the whole top level |
| `phases` | 9 to 10 min a corner | 293 / 278 / 318 s | each seed's run ends a fifth of a cycle after its sixth whole cycle, a cycle and a half earlier |

The figures that moved are these. The loop's settling, overshoot and agreement moved with the trimmed gain of 0.13 (from 0.115), which the bandwidth over one to two steps needed (`doc/failures.md`, section 4.6), and not with the cuts: run beside the earlier bench at tt at the same gain and step, the cut bench gave the same settling (60 ns), the same final mean (−16.5 ps) and a start error of 72.2 against 75.0 ps. The model's relock rose to 75, 145 and 109 cycles because it is now counted from the lock flag. The short deck runs the ring 8 ppm fast against the whole top level at band 111 at tt (+31 to +38 kHz at fine 139 to 171) with a DCO gain 0.012 % low, and its receiver delay agrees within 0.001 ps; its DCO power leaves out the counter and the output buffer (2.08 against 2.20 mA). The worst phase spacing moved by under 0.01 ps at every corner. The largest step stays 4 ps, because the walk at ff collapsed at 5 ps (`doc/failures.md`, section 1.10). The closed loop costs 4.2 to 4.8 s of CPU a simulated ns, so the loop bench is most of CI. The specification's two-run method (a behavioural-DCO settling run and ten transistor cycles) cost more here, because the samplers, counter and buffers set the time step either way, so it is kept only as `LOOP_MODE=split`.

The sign-off tool `signoff` is required and comes with the machine image, as do ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD and the ASAP7 kit under `$PDK_ROOT`. `signoff run signoff/ikadro.toml` judges every row of the specification. Its last line gives the verdict, and only SIGNOFF PASS is signed off. Rows, blocks and faults that are not met or not built yet stand in `signoff/pending`, each with its reason, and CI prints that list.

Other targets are listed below.

| Target | Action |
|---|---|
| `make loop-full` | whole 300 ns transistor loop at tt, longer than CI's cut run |
| `make overshoot-attempts` | the loop bench at tt, ss and ff with the three recorded attempts at the overshoot agreement |
| `make noise` | ring phase noise by source at tt, and its PNG |
| `make steps` | ring frequency against the largest time step at tt |
| `make corners` | `dco`, `counter` and `phases` benches at tt, ss and ff |
| `make crossings` | every block's shortest case at the four crossings of the specification's ranges: the `dco_reg` bench with its start-up case, the `outbuf` bench, the counter's top case, the `sampler`, `refrx` and `bias` benches and the `phases` bench on seed aspen |
| `make wire-study` | every bench with a row at tt, ss and ff with the wire loads doubled, then the margin table of `doc/wire_study.md` against the one-times run in `WIRE_BASE` (`make wire-table` writes the table alone) |
| `make wire-sensitivity` | ring frequency, DCO gain and sampler figures at tt with one group of nets at twice its wire load |
| `make tables` | gm/ID and delay tables of the kit, written into `tables/` |
| `make plots` | tuning curves and lock transient, written into `doc/img/` (needs Python's matplotlib, `pip install matplotlib`) |
| `make rtl-test` | unit testbenches of the logic under Icarus |
| `make model` | the loop model, `build/bin/ikadro_model` |
| `make test-model` | short tests of the model |
| `make logic-bench` | self-checking logic testbench on the model |
| `make bringup` | bring-up firmware on the loop model at tt, ss and ff, with every register step, relock and error it read |
| `make test-bringup` | short test of the bring-up firmware, part of `make test` |
| `make flow` | stock OpenROAD flow of the logic at 250 MHz in `build/flow`, then the layout PNG (`make flow-plot` redraws it) |
