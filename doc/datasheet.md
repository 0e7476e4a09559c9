# Ikadro clock generator datasheet

## 1 Design

### 1.1 Description

Ikadro is an all-digital clock generator for an edge SoC that scales voltage and frequency at run time. It delivers 2.0 to 4.0 GHz by multiplying a 250 MHz reference by an integer N from 8 to 16. It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V, with transistor-level analog blocks and SystemVerilog logic.

The loop is a dual-loop, dividerless ADPLL. The ring DCO runs at the output frequency, and no divider is used. A frequency loop built on a TSPC cycle counter sets the band and the harmonic, and the counter is then gated off. A phase loop takes over, and its TDC is the ring itself. Eight StrongARM latches compare each ring phase `p[k]` with `p[k+4]` at every rising reference edge, which gives a step of one eighth of a DCO cycle (31.25 ps at 4.0 GHz). The target is a sampler threshold, so the phase error takes the odd half-step values from −7/2 to +7/2 steps and the locked loop dithers about one threshold. A PI filter in the logic turns the phase error into the DCO's 8-bit fine code with one reference cycle of latency. A loop selector hands control back to the frequency loop when the phase loop cannot absorb a drift.

### 1.2 Block diagram

The blocks and their connections are drawn below.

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

The blocks are listed below.

| Block | Function |
|---|---|
| refrx | AC-coupled self-biased receiver of the 250 MHz reference |
| dco | Four-stage pseudo-differential ring with eight phases, 128 capacitor bands and an 8-bit current DAC |
| sampler | StrongARM latch with a NAND SR latch, eight instances |
| counter | Gated six-bit TSPC counter with retimed capture of the count and a half-cycle flag |
| bias | Beta-multiplier current reference for the DAC |
| vref | Supply-independent reference for the ring's regulator, filtered, precharged and buffered (section 8) |
| ldo | Ring supply regulator with the fine-code current DAC into its series resistor (section 8) |
| dcoreg | The ring with the cut bank on the regulated node (section 8) |
| outbuf | Tapered output buffer into a 20 fF clock root, its enable retimed and latched while the clock is low |
| logic | Sequencer, band search, gain trim, loop selector, frequency loop, PI filter, lock detection and registers, on the reference clock |

The top level `ikadro` instantiates `dco`, and `vref`, `ldo` and `dcoreg` are not in it (section 8).

### 1.3 Ports

The ports of the analog top level (`ikadro`) are listed below. Every logic-side input reaches its block through a kit buffer.

| Port | Direction | Function |
|---|---|---|
| `ref_in` | in | 250 MHz reference |
| `pll_en` | in | Chip-level enable of the reference receiver and the bias |
| `dco_en` | in | Ring enable, which also clears the output buffer's enable latch while low |
| `cnt_en` | in | Clock gate of the counter |
| `out_en` | in | Output clock enable |
| `band[6:0]` | in | Capacitor band |
| `fine[7:0]` | in | Fine DAC code |
| `ref` | out | Received reference, which clocks the samplers, the counter's retimer and the logic |
| `q[7:0]` | out | Sampler decisions |
| `count[5:0]` | out | Retimed count, modulo 64 |
| `half` | out | Half-cycle flag of the count |
| `clk_out` | out | Output clock into a 20 fF SoC clock root |
| `vdd`, `vss` | supply | 0.70 V and ground |

The ports of the logic (`ikadro_logic`) are listed below. The register bus is synchronous to `clk`.

| Port | Direction | Function |
|---|---|---|
| `clk` | in | Reference clock from `ref` (250 MHz) |
| `rst` | in | Synchronous reset, active high |
| `bus_en`, `bus_we` | in | Bus cycle and write strobe, a write takes place on the rising edge with both asserted |
| `bus_addr[3:0]` | in | Register address |
| `bus_wdata[15:0]` | in | Write data |
| `bus_rdata[15:0]` | out | Read data, following `bus_addr` without a clock |
| `q[7:0]` | in | Sampler word, captured on the falling edge |
| `count[5:0]`, `half` | in | Count and half flag, read on the next rising edge |
| `band[6:0]`, `fine[7:0]` | out | DCO codes |
| `dco_en`, `cnt_en`, `out_en` | out | Block enables |
| `bias_en`, `rx_en` | out | Bias and receiver enables, driven but not connected, because the receiver clocks the logic and runs from `pll_en` |
| `err[3:0]` | out | Phase error in half-steps, for observation |
| `bin[2:0]` | out | Decoded phase bin, for observation |
| `run` | out | Phase loop running |

### 1.4 Registers

The registers are listed below. Bits not listed read as 0. The gains are unsigned fixed point in fine-code LSB per half-step of error.

| Address | Name | Fields | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | 0 `bias_en`, 1 `rx_en`, 2 `dco_en`, 3 `cnt_en`, 4 `out_en` and 5 run of the phase loop, all in manual mode. 8 enable of automatic operation. 9 start of calibration and 10 soft reset, both self-clearing and read as 0 | 0x0000 | R/W |
| 1 | N | 4:0 N from 8 to 16. A write starts a move, and a write outside 8 to 16 is refused | 0x0010 | R/W |
| 2 | BAND | 6:0 override band (the band driven in manual mode), 14:8 top enabled band, 15 override enable | 0x7F00 | R/W |
| 3 | GAIN | 11:0 Kp override in Q4.8, 14:12 integral shift s with Ki = Kp / 2^(4+s), 15 override enable | 0x2000 | R/W |
| 4 | STATUS | 6:0 band in use, 13:8 sequencer state, 14 phase loop in use, 15 locked | 0x0000 | R |
| 5 | FINE | 7:0 fine code in use | 0x0080 | R |
| 6 | ERROR | 0 band run-out, 1 trim failure, 2 no oscillation, 3 more than four round trips, 4 loss of lock, 5 request refused. Each flag is sticky and cleared by writing 1 | 0x0000 | R/W1C |
| 7 | KDCO | 9:0 trimmed DCO gain D of the N register's value, in eighths over 32 cycles for 64 codes, 0 before calibration | 0x0000 | R |
| 8 | PRESET_FINE | 15:0 preset fine code in Q8.8, manual mode | 0x8000 | R/W |
| 9 | PRESET_TARGET | 2:0 target threshold, manual mode | 0x0000 | R/W |
| 10 | KP | 15:0 Kp in Q4.12, manual mode | 0x1000 | R/W |
| 11 | KI | 15:0 Ki in Q4.12, manual mode | 0x0040 | R/W |
| 12 | PHASE | 8:0 total DCO phase in eighths of a cycle, modulo 512 | follows the loop | R |
| 13 to 15 | | none | 0x0000 | R |

An error event in the same cycle as the write that clears its flag keeps the flag set. The sequencer states read in STATUS are listed below.

| State | Name | Action |
|---|---|---|
| 0 | IDLE | Automatic operation off |
| 1 | POWER | Bias and receiver enabled |
| 2 | START | DCO and counter enabled, oscillation check |
| 3 | SEARCH | Band search for the N being calibrated |
| 4 | CENTRE | Frequency loop centres the fine code |
| 5 | TRIM | Gain trim |
| 6 | STORE | Table entry written |
| 7 | MOVE | Table entry of the N register loaded |
| 8 | TRACK | Frequency and phase loops under the selector, table entry following the lock |
| 9 | FAULT | Stopped after a no-oscillation error |

## 2 Operation

### 2.1 Power-up to lock and a move of N

In automatic mode the logic powers the blocks up, calibrates the band, fine code and gains of every N from 8 to 16, moves to the value of the N register and locks. `pll_en` must be high and `ref_in` running before `rst` is released, because the logic is clocked by the receiver. The loop benches hold `rst` for eight reference cycles while the receiver's coupling settles. The register writes from power-up to a move of N are listed below. Steps 2 to 4 may be left out where the reset values serve.

| Step | Register | Value | Action | Wait for |
|---|---|---|---|---|
| 1 | none | `pll_en` high, then `rst` low | Receiver and bias run, logic clocked | Eight reference cycles in reset |
| 2 | BAND | 0x7F00, or a lower top enabled band in bits 14:8 | Sets the highest band that calibration may use, no override | Nothing |
| 3 | GAIN | 0x2000 | Integral shift 2 (Ki = Kp/64), gains from the trim | Nothing |
| 4 | N | 8 to 16 (0x0010 for 4.0 GHz) | Sets the first N | Nothing |
| 5 | ERROR | 0x003F | Clears every sticky flag | Nothing |
| 6 | CTRL | 0x0100 | Starts the sequencer: power-up, oscillation check, calibration of N = 8 to 16, move to N, lock | STATUS bit 15 set (section 2.2), then ERROR read, expected 0 |
| 7 | N | new N from 8 to 16 | Starts a move | STATUS bit 15 set again |

Lock is declared after 32 valid phase errors of ±1/2 step in a row, and STATUS bit 15 is then set. `out_en` rises at the first lock and stays high until the enable bit is cleared or the calibration is restarted. During a move the lock flag falls and returns at the new N, and a move is never reported as a loss of lock. The loss-of-lock flag (ERROR bit 4) is set only when the selector leaves the locked phase loop on its own.

### 2.2 Timing

The timing of each phase of operation is listed below, in reference cycles of 4 ns. The rows marked as logic follow from the design of the logic. The last two rows are model figures on schematic block parameters, from the `model` bench at each corner. Here and below, "CI at X" names the clean-clone CI run at commit X, and a run named by commit alone is a `signoff sim` run of the bench at that commit. Where the project's results name no run for a bench, the commit at which its figure was recorded is given as "recorded at X".

| Phase | State | Duration | Ends when | Run |
|---|---|---|---|---|
| Bias and receiver | POWER | 33 cycles | Fixed count, covering the bias's 100 ns settling | Logic |
| Oscillation check | START | At most 64 cycles | Two good advances in a row of at least four DCO cycles a reference cycle (1 GHz), else the no-oscillation error and FAULT | Logic |
| Band search, each N | SEARCH | 34 cycles | Seven steps of four cycles and one neighbour step | Logic |
| Centring, each N | CENTRE | At most 1024 cycles | Frequency loop settled or run out | Logic |
| Gain trim, each N | TRIM | 3 skipped and 32 good advances at each of two codes, then 25 cycles of division | Gains of that N stored | Logic |
| Hand-over after a move | TRACK | Cycle 41 at the earliest | Frequency loop settled over two windows of 16 cycles | Logic, seen on the model (Ikadro loop model, section 4.2) |
| Lock flag after the hand-over | TRACK | 32 cycles | 32 errors of ±1/2 step in a row | Logic |
| Harmonic check in lock | TRACK | 6 cycles in every 256 | Counter woken, drift compared with four steps | Logic |
| Enable to lock at N = 16 | | 2159, 2007 and 2135 cycles at tt, ss and ff (8.6, 8.0 and 8.5 µs) | Lock flag set | `model` bench, CI at bf7ecc2 |
| Move of N, worst of the 72 moves between 8 and 16 | | 73 (16 to 8), 111 (8 to 11) and 109 (12 to 13) cycles at tt, ss and ff | Lock flag held, phase loop running, phase within one step for 64 cycles | `model` bench, CI at b64bac9, at tt and ss; at ff the bring-up firmware's move from 12 to 13, counted to the read that saw the lock flag, `make bringup` at 7d1742b |

### 2.3 Special cases

A run-out during calibration (for example N = 16 with the top bands disabled at the slow corner) sets ERROR bit 0, and that N is trimmed and stored at the rail, so calibration goes on. A move to that N runs out again and the loop stays in the frequency loop at the rail. A trim outside half to twice the nominal gain sets ERROR bit 1 and clamps D to the bound it crossed, and the bandwidth row can then be missed at that N (Ikadro logic, section 6).

A write of N outside 8 to 16, or in automatic mode a BAND write whose override band lies above the top enabled band, is refused whole and sets ERROR bit 5. The register keeps its value and the loop stays locked. Writes of N, BAND or GAIN during calibration take effect at the move that ends it. Setting CTRL bit 9 reruns the oscillation check and the whole calibration, and `out_en` is cleared until the next lock. Clearing the enable bit returns the outputs to the manual registers at once, and CTRL bit 10 resets the whole logic on the next edge.

In manual mode the band, preset fine code, gains, target threshold and enables come straight from the registers, and the phase loop runs from the preset while CTRL bit 5 is set. The transistor loop runs of section 3 use this mode.

### 2.4 Bring-up code

The bring-up code powers up, calibrates and locks the clock through the register bus with the sequence of section 2.1, changes N in both directions while the clock runs, and reports a band search that runs out (N = 16 requested at ss with the top enabled band lowered). Its runs against the model at each corner, from `make bringup` at 7d1742b (the loop model without noise, on the logic bench's DCO tables from the model bench's schematic block runs), are listed below.

| Corner | Worst relock over its moves | Errors reported |
|---|---|---|
| tt | 73 cycles (19 moves, 73 each) | none after power-up and the moves; request bit for N = 7, N = 17 and the override, lock held; N = 16 locks in 73 cycles with the top band at 123, which reaches 5.93 GHz here |
| ss | 109 cycles (12 to 15) | none after power-up and the moves; request bit for N = 7, N = 17 and the override, lock held; run-out bit read 46 cycles after N = 16 with the top band at 123 (3.759 GHz at fine 255), relock in 72 cycles once BAND is restored |
| ff | 109 cycles (12 to 13) | none after power-up and the moves; request bit for N = 7, N = 17 and the override, lock held; N = 16 locks in 73 cycles with the top band at 123, which reaches 9.40 GHz here |

## 3 Results

### 3.1 Specification rows

Every analog figure comes from the schematic with ASAP7 models and stated wire loads. No analog block is drawn on ASAP7, so nothing has been extracted. Model figures come from the C++ loop model around the Verilated logic, on block parameters that the benches measure on the schematic at the same corner. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 85 °C, passives 20 % high) and ff (0.735 V, −40 °C, passives 20 % low).

Every row of the specification's limits is listed below with its figure at each corner, the least margin and the run. A row limited to one corner is not judged at the others.

| Row | Limit | tt | ss | ff | Least margin | Run | Source |
|---|---|---|---|---|---|---|---|
| dco_low, lowest frequency of band 0 | ≤ 2.0 GHz | 0.928 GHz | 0.517 GHz | 1.78 GHz | 0.22 GHz at ff | `dco` bench, CI at bf7ecc2 | schematic |
| dco_high, highest frequency of band 127 | ≥ 4.0 GHz | 6.85 GHz | 4.48 GHz | 10.4 GHz | 0.48 GHz at ss | `dco` bench, CI at bf7ecc2 | schematic |
| band_overlap, least, share of a fine range | ≥ 25 % | 55.5 % | 48.0 % | 65.0 % | 23.0 points at ss | `dco` bench, CI at bf7ecc2 | schematic |
| phase_spacing, worst of 20 mismatch seeds at 4.0 GHz | ≤ 4 ps | 1.82 ps | 1.70 ps | 1.94 ps | 2.06 ps at ff | `phases` bench, CI at bf7ecc2 | schematic |
| relock, worst of 72 moves | ≤ 200 cycles | 73 | 111 | 109 | 89 cycles at ss | `model` bench, CI at b64bac9, at tt and ss; at ff the bring-up firmware's move from 12 to 13 (section 2.4), `make bringup` at 7d1742b | model |
| bandwidth, one to two TDC steps, every sub-code offset, N = 8, 12 and 16 | 4 to 10 MHz | 4.30 to 9.12 MHz | 4.51 to 8.74 MHz | 4.45 to 8.01 MHz | 0.30 MHz (7.5 %) at tt | `model` bench, CI at bf7ecc2 | model |
| peaking, same stimuli | ≤ 1.5 dB | 0.52 dB | 0.52 dB | 0.53 dB | 0.97 dB at ff | `model` bench, CI at bf7ecc2 | model |
| jitter, 10 kHz to 100 MHz at 4.0 GHz | ≤ 5 ps | 2.23 ps | not judged | not judged | 2.77 ps | `model` bench, CI at bf7ecc2 | model, an estimate |
| jitter_stretch (stretch) | ≤ 4 ps | 2.23 ps | not judged | not judged | 1.77 ps | `model` bench, CI at bf7ecc2 | model, an estimate |
| lock_typical, transistor loop at N = 16 | locked | locked | not judged | not judged | met | `loop` bench, CI at bf7ecc2 | schematic |
| lock_corners, transistor loop at N = 16 | locked | locked | locked | locked | met | `loop` bench, CI at bf7ecc2 | schematic |
| power at 4.0 GHz in lock | ≤ 32 mW | 1.54 mW | not judged | not judged | 30.5 mW | `loop` bench, CI at bf7ecc2 | schematic |
| agree_settling, model against transistors | ≤ 20 % | 2.5 % | 3.5 % | 7.9 % | 12.1 points at ff | `loop` bench, CI at b64bac9 | model and schematic |
| agree_overshoot, model against transistors | ≤ 20 % | 57.6 % (missed) | 35.2 % (missed) | 6.3 % | open, out of reach, missed by 38 points at tt | `loop` bench, CI at b64bac9 | model and schematic |
| spur (stretch), reference spur at 4.0 GHz | ≤ −35 dBc | −42.5 dBc | not judged | not judged | 7.5 dB | the `loop` bench in the clean-clone CI run at b64bac9 (rising edges of `clk_out` over the 32-cycle hold window of the whole transistor run) | schematic |
| logic_bench, failed checks | 0 | 0 of 3111, on the DCO tables of tt, ss and ff | | | met | `logic` bench, CI at b64bac9 | RTL on the model |
| logic_reset, unknown outputs after reset | 0 | 0 of 284 bits | | | met | `reset` bench (Icarus), CI at b64bac9 | RTL |
| flow_setup, worst setup slack | ≥ 0 ps | 59.7 ps slow, 472.4 ps fast | | | 59.7 ps | `flow` bench, CI at b64bac9 | flow |
| flow_hold, worst hold slack | ≥ 0 ps | 62.0 ps slow, 20.0 ps fast | | | 20.0 ps | `flow` bench, CI at b64bac9 | flow |
| flow_route, detailed router violations | 0 | 0 | | | met | `flow` bench, CI at b64bac9 | flow |

The DCO rows above were taken on the ring on its fully-on header, which the transistor loop runs, and the `dco` and `model` benches run that ring. The regulated DCO (section 8), which is not in the top level, is held to the same limits by rows of the project's own configuration. The figures in the table are those of the ring that the top level carries. The logic, reset and flow rows simulate no corner of the table, so their figure stands in the tt column, where signoff judges it. The flow times the kit's slow (SS, 0.63 V, 100 °C) and fast (FF, 0.77 V) libraries together. Every binding row is met at every corner where it applies except agree_overshoot, which stays open (section 3.4). The stretch rows gate nothing.

### 3.2 Project rows

The project's own rows are listed below.

| Row | Limit | tt | ss | ff | Least margin | Run | Source |
|---|---|---|---|---|---|---|---|
| dco_start_top, band 127 fine 255 to four cycles after a 200 ps enable edge | ≤ 2.0 ns | 0.693 ns | 1.044 ns | 0.461 ns | 0.956 ns at ss | `dco` bench, CI at bf7ecc2 | schematic |
| outbuf_pulse, shortest `clk_out` pulse over 32 enable and 32 disable offsets | ≥ 40 % | 49.0 % | 48.3 % | 49.4 % | 8.3 points at ss | `outbuf` bench, CI at bf7ecc2 | schematic |
| outbuf_powerup, highest `clk_out` from power-up with the ring held | ≤ 10 % | 0.001 % | 0.001 % | 0.002 % | 10.0 points | `outbuf` bench, CI at bf7ecc2 | schematic |

### 3.3 DCO and closed loop

The DCO's figures at each corner are listed below. The range and overlap come from the short sweep of bands 0, 63, 64, 95, 96, 126 and 127 on the whole top level with the samplers clocked at 250 MHz.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Largest band step, at the top band | 4.13 % | 4.95 % | 3.18 % | `dco` bench, CI at bf7ecc2 |
| Least fine range | 9.07 % | 9.28 % | 8.43 % | `dco` bench, CI at bf7ecc2 |
| Fine margin on the measured fine curve | 48.6 codes | 33.5 codes | 67.6 codes | `dco` bench, CI at bf7ecc2 |
| Band and fine code for 4.0 GHz | 112, 74.6 | 126, 12.8 | 82, 72.4 | `dco` bench, CI at 8ebd23c |
| DCO gain there | 1.41 MHz a code | 1.31 MHz a code | 1.45 MHz a code | `dco` bench, CI at 8ebd23c |
| Full-scale fine step settled within 2 % | 0.020 ns | 0.046 ns | 0.066 ns | `dco` bench, CI at 8ebd23c |

The ss fine margin stands just above the 32 codes that the gain trim needs. The tuning curves are plotted below.

![DCO tuning curves at tt, ss and ff](img/tuning_curves.png)

*Figure 1. DCO frequency at fine codes 0 and 255 against the band code at tt, ss and ff, from the `dco` bench's short sweeps in the clean-clone CI run at b64bac9 (schematic), with the swept bands joined by straight lines. The shaded band is the 2.0 to 4.0 GHz output range, and the dashed lines mark the DCO's 1.8 to 4.4 GHz design range (Ikadro architecture, section 3.1).*

The closed transistor loop at N = 16, with every analog block on transistors and the logic in `d_cosim`, is listed below. Each run starts in manual mode from the preset found by the DCO search and corrected by one open-loop walk, with a quarter-cycle phase step, at a 4 ps largest time step, and is cut to 48 reference cycles after the step. Every figure comes from the `loop` bench in CI at bf7ecc2, on the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| Start error against the target threshold | 72.8 ps | 58.7 ps | 47.4 ps |
| Settling time into 10 ps of the final mean | 56 ns | 60 ns | 48 ns |
| Overshoot past the final mean | 5.09 % | 3.95 % | 8.38 % |
| Locked phase error, mean of the last 32 cycles | −17.5 ps | −21.5 ps | −13.2 ps |
| DCO cycles in each reference cycle | 16 in every cycle | 16 in every cycle | 16 in every cycle |
| Limit cycle in the hold window | 11 cycles, 8.3 ps peak to peak | 7 cycles, 6.3 ps | 9 cycles, 6.5 ps |

The loop settles about the samplers' own threshold and not about the ideal edge crossing, so the locked mean is negative. The lock transient is plotted below.

![Lock transient of the transistor loop at tt](img/lock_transient_tt.png)

*Figure 2. DCO phase error at each reference edge after the quarter-cycle phase step, whole transistor loop at N = 16 and tt, from the `loop` bench in the clean-clone CI run at b64bac9, cut to 48 reference cycles at a 4 ps largest step (schematic). It starts 72.8 ps from the target and settles in 56 ns about −17.5 ps. The dashed lines mark one TDC step (±31.25 ps).*

### 3.4 Open row agree_overshoot

Averaged over one limit cycle, as the row measures it, the transistor run overshoots by only 2.65, 0.96 and 4.17 % of the step at tt, ss and ff, and the model by 1.12, 1.30 and 3.94 % (CI at bf7ecc2). The two differ by at most 1.0 ps, but that is 5.4 to 58 % of the transistor figure, because the averaged overshoot is only a few per cent of the step and is set by where the limit cycle starts. Three attempts were recorded at the trimmed gain of 0.13 with `make overshoot-attempts`, one `loop` bench run a corner at 8220cf4 (Ikadro design failures, section 4.5). They are listed below.

| Attempt | Model set-up | Settling error (tt, ss, ff) | Overshoot error (tt, ss, ff) |
|---|---|---|---|
| 1 | DCO gain from the model's table, samplers with the mismatch of seed alder | 19.3, 4.3, 19.5 % | 76, 181, 214 % |
| 2 | Gain about the preset from the transistor deck's own point run, samplers as in 1 | 3.2, 4.4, 9.9 % | 42, 115, 100 % |
| 3 | Gain as in 2, samplers without mismatch | 1.4, 11.1, 2.7 % | 76, 64, 38 % |

No attempt meets 20 % at every corner. The best figure at each corner is 42 % at tt (attempt 2), 64 % at ss and 38 % at ff (attempt 3). The loop bench keeps the set-up of attempt 2, whose model holds the same samplers as the transistor deck, and the row is printed as unmet.

## 4 Crossings, wire loads and supply

### 4.1 Crossings

Each block's shortest case was run once, outside CI, at the four crossings of the specification's ranges with `make crossings` at 612ee5c. The crossings are slow and cold (ss, −40 °C), fast and hot at low supply (ff, 85 °C, 0.665 V), slow with passives low (ss, 85 °C, passives 20 % low) and fast with passives high (ff, −40 °C, passives 20 % high). Every figure is from the schematic and is listed below.

| Block and figure | Slow and cold | Fast and hot, low supply | Slow, passives low | Fast, passives high |
|---|---|---|---|---|
| DCO range | 0.600 to 5.35 GHz | 1.25 to 7.52 GHz | 0.755 to 5.28 GHz | 1.23 to 9.16 GHz |
| DCO least band overlap | 50.6 % | 63.1 % | 56.1 % | 56.8 % |
| DCO largest band step | 5.10 % | 3.32 % | 3.98 % | 4.04 % |
| DCO start at band 127 fine 255 | 0.896 ns | 0.634 ns | 0.902 ns | 0.519 ns |
| DCO supply pushing at 4.0 GHz | 0.335 % a mV | 0.273 % a mV | 0.272 % a mV | 0.244 % a mV |
| DCO fine margin on the measured curve | 37.5 codes | 64.7 codes | 51.0 codes | 50.1 codes |
| Phase spacing, seed aspen | 1.78 ps | 1.87 ps | 1.71 ps | 1.98 ps |
| Output buffer shortest pulse | 48.7 % | 49.1 % | 48.4 % | 49.3 % |
| Output buffer at power-up | 0.001 % | 0.002 % | 0.002 % | 0.001 % |
| Counter top case, every count right | 5.375 GHz | 6.625 GHz | 5.375 GHz | 6.625 GHz |
| Sampler resolution and aperture | 131 ps, 21.5 ps | 66 ps, 13.4 ps | 99 ps, 19.3 ps | 75 ps, 12.6 ps |
| Receiver rise and fall, delay | 14.9 and 14.8 ps, 51.7 ps | 12.1 and 11.9 ps, 18.2 ps | 16.9 and 15.9 ps, 35.0 ps | 9.8 and 10.1 ps, 26.1 ps |
| Bias current and settling | 12.8 µA, 0.57 ns | 30.3 µA, 0.30 ns | 31.6 µA, 0.39 ns | 12.8 µA, 0.33 ns |

Every block works and meets its check or row at every crossing. The band step of 5.10 % at slow and cold lies just past the 5 % design rule (Ikadro architecture, section 3.1). No row holds it, so it is not mended.

The DCO figures above are of the ring on its header. The crossing runs of the regulated ring, which the `dco` bench runs since 9e4274e, are listed in Ikadro design failures, section 7.8.

### 4.2 Doubled wire loads

In place of extraction, every bench with a row was run at tt, ss and ff with every wire load doubled, with `make wire-study` at 612ee5c, against the figures of CI at bf7ecc2 (Ikadro doubled-wire study, section 3). Every row met at one times holds at twice the load except the two listed below.

| Row | Corner | Limit | One times | Twice the load | Cause |
|---|---|---|---|---|---|
| bandwidth | tt | 4 to 10 MHz | 4.30 MHz | 3.93 MHz (missed) | The 4.0 GHz point moves to band 112 lower on its fine curve, where the fine code's step is 22 % coarser against the TDC step |
| lock_corners | ss | locked | locked | not locked | The samplers decide later (5.3 ps later at tt), the locked phase moves from −21.5 to −29.5 ps, and the limit cycle crosses the one-step band that the lock measure requires |

These runs took the ring on its header. The regulated ring, which the `dco` bench runs since 9e4274e, has not yet been run at twice the wire load (Ikadro doubled-wire study, section 3.1). The ring runs about 2 % slower at twice the load, and dco_high at ss keeps the least margin of the DCO rows (4.29 GHz, 7.3 %). The overshoot agreement stays open, as at one times. The study's figures are from the schematic, and those of the `model` bench are model figures on its schematic block figures.

### 4.3 Supply pushing

The ring runs from the supply through a header that is fully on, so its frequency follows the supply. The pushing at the 4.0 GHz point and the supply drift that the fine margin covers are listed below.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Pushing, −10 and +10 mV, whole top level | 0.265 and 0.259 % a mV (10.8 and 10.5 MHz a mV) | 0.267 and 0.268 % a mV (11.1 and 11.1 MHz a mV) | 0.240 and 0.232 % a mV (9.8 and 9.5 MHz a mV) | `dco` bench, CI at bf7ecc2, schematic |
| Pushing, ring's short deck | 0.264 % a mV | 0.274 % a mV | 0.237 % a mV | `model` bench, CI at bf7ecc2, schematic |
| Supply drift that the fine margin covers | 3.4 mV | 2.3 mV | 5.1 mV | `dco` bench, CI at bf7ecc2, schematic |

### 4.4 Supply tolerance

A supply step moves this DCO by about 10 MHz a millivolt, against about 12.6 MHz that the phase loop's proportional path reaches, and this sets the supply steps that the loop can hold. They are a limit of this DCO, which is measured and not repaired in this release. On the model a step of ±10 mV drops lock at every corner, the relock after −10 mV takes 238 to 254 cycles, past the relock row's 200, and the bandwidth at the new code reaches 13.2 MHz, because the gain is trimmed only at calibration (`model` bench, CI at bf7ecc2). The largest step that holds lock and the smallest that drops it at each corner, from the `model` bench at b4ba2e3 (a bisection to 0.25 mV each way, each step held for 2048 reference cycles after it), are listed below as model figures on schematic block parameters.

| Corner | Largest step that holds lock | Smallest step that drops lock |
|---|---|---|
| tt | +1.75 mV and −1.50 mV | +2.00 mV and −1.75 mV, relock in 107 and 111 cycles |
| ss | +1.50 mV and −1.50 mV | +1.75 mV and −1.75 mV, relock in 115 and 109 cycles |
| ff | +1.75 mV and −1.75 mV | +2.00 mV and −2.00 mV, relock in 111 and 147 cycles |

Each search crossed from hold to drop once. A supply step of more than 1.5 mV at the clock generator's supply therefore drops the lock flag at some corner, sets the loss-of-lock error and relocks within 147 cycles, inside the relock row. The supply must be filtered or regulated for this DCO to hold lock through load steps. For a periodic ripple the jitter row is the tighter limit, as the next table shows.

The supply tone that takes the integrated jitter to the jitter row's 5 ps at tt is listed below. The figures come from the `model` bench in CI at bf7ecc2, as model figures on schematic block parameters, with the receiver's and samplers' supply dependence left out.

| Tone | 1 MHz | 5 MHz | 20 MHz | 50 MHz |
|---|---|---|---|---|
| Amplitude at 5 ps | 0.235 mV | 0.221 mV | 0.201 mV | 0.616 mV |

### 4.5 Code drift

The fine DAC's sources work in triode on the header's drop, so the DCO gain halves across the fine range, while the gain is trimmed once at calibration. A slow drift that moves the locked code by 32 codes either way therefore holds lock but moves the bandwidth (Ikadro design failures, section 4.11). The drift cases are listed below. The bandwidth and peaking span N = 8, 12 and 16 and one to two TDC steps, from the `model` bench at 6bf751b, and the other figures are from its run at 9de5470 (Ikadro loop model, section 4.7). All are model figures on schematic block parameters.

| Figure | tt | ss | ff |
|---|---|---|---|
| +32 codes: lock, code reached | held, fine 184.4 | held, fine 178.2 | held, fine 178.6 |
| +32 codes: DCO gain before and after | 1.35 and 1.10 MHz a code | 1.30 and 1.08 MHz a code | 1.44 and 1.16 MHz a code |
| +32 codes: bandwidth, peaking | 3.81 to 6.33 MHz, 0.31 dB | 4.04 to 6.71 MHz, 0.26 dB | 3.85 to 6.64 MHz, 0.38 dB |
| −32 codes: lock, code reached | held, fine 120.4 | held, fine 114.2 | held, fine 114.6 |
| −32 codes: DCO gain after | 1.60 MHz a code | 1.52 MHz a code | 1.73 MHz a code |
| −32 codes: bandwidth, peaking | 5.96 to 9.43 MHz, 0.28 dB | 8.65 to 11.28 MHz, 0.34 dB | 9.01 to 11.33 MHz, 0.48 dB |

The least bandwidth falls below 4 MHz at tt and ff after +32 codes, and the largest passes 10 MHz at ss and ff after −32 codes. In CI at bf7ecc2 the same cases gave 3.83 to 10.50 MHz over the corners. These cases are printed beside the rows and judged by none.

## 5 Jitter

### 5.1 Jitter transfer

The jitter transfer is measured on the model as the response to a sinusoidal reference phase modulation, each frequency from its own lock. Below one TDC step the loop is a bang-bang loop whose limit cycle sets the detector's gain, so the bandwidth there follows the loop's latency and not the trimmed gains. The rows are therefore judged from one to two steps, and the quarter- and half-step figures are given beside them. The transfer is listed below, from the `model` bench in CI at bf7ecc2 (model figures on schematic block parameters).

| Stimulus, peak | Figure | tt | ss | ff |
|---|---|---|---|---|
| Quarter step | Bandwidth at N = 8, 12 and 16 | 15.8, 18.7 and 19.0 MHz | 18.1, 18.5 and 21.4 MHz | 19.8, 18.7 and 18.2 MHz |
| Quarter step | Peaking, worst | 1.05 dB | 1.57 dB | 1.35 dB |
| Half step | Bandwidth at N = 8, 12 and 16 | 8.7, 9.5 and 9.5 MHz | 9.1, 9.3 and 10.7 MHz | 10.1, 9.5 and 9.3 MHz |
| One to two steps | Least bandwidth | 4.30 MHz (N = 12, one step, 2/8 code) | 4.51 MHz (N = 16, one step, 6/8 code) | 4.45 MHz (N = 8, one step, 5/8 code) |
| One to two steps | Greatest bandwidth | 9.12 MHz (N = 16, one step, 3/8 code) | 8.74 MHz (N = 16, one step, 2/8 code) | 8.01 MHz (N = 16, one step, 5/8 code) |
| One to two steps | Peaking, worst | 0.52 dB | 0.52 dB | 0.53 dB |
| Two steps | Lowest modulation that trips the selector | 26.9 MHz | 26.9 MHz | 26.9 MHz |

Note that outside the judged range the quarter-step peaking at ss (1.57 dB) and the half-step bandwidth at ss and N = 16 (10.7 MHz) and at ff and N = 8 (10.1 MHz) lie beyond the limits of the bandwidth and peaking rows. The code offset in the least and greatest bandwidth is the lock point's sub-code offset, applied as a frequency offset of that share of a fine code.

### 5.2 Phase noise

The ring's phase noise is an estimate from the impulse sensitivity function and `.noise`, since ngspice has no periodic noise analysis and its devices are silent in transient. It is listed below, from the `noise` bench at tt at band 111 and fine 156 with 1.54 mW of top-level power (schematic, `make noise` at 21f4ecb).

| Offset | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|
| Free-running phase noise at 4.0 GHz | −68.7 dBc/Hz | −92.9 dBc/Hz | −113.7 dBc/Hz |

At 1 MHz the noise splits into stage PMOS 34.1 %, stage NMOS 32.1 %, cross-coupled pairs 26.6 %, header and bias 4.2 % and DAC 2.9 %. The spectrum by source is plotted below.

![Ring phase noise by source at tt](img/phase_noise_tt.png)

*Figure 3. Free-running ring phase noise at 4.0 GHz by device group at tt, from the `noise` bench, an estimate from the impulse sensitivity function and `.noise` on the schematic, run and drawn with `make noise` at 21f4ecb. The triangle marks the ring's target of −88 dBc/Hz at 1 MHz (Ikadro architecture, section 3.3).*

### 5.3 Integrated jitter by source

The jitter row's figure is the integrated jitter from 10 kHz to 100 MHz at 4.0 GHz of the model's run with every device noise group and the reference jitter on, limit cycle included. The noiseless run has no random jitter and is given as the limit cycle with the fine-code quantization. Noise dithers the limit cycle, so the noisy run can lie below the noiseless one, and the two do not add in quadrature. The random part by source is an estimate, each source's spectrum integrated through a linear loop whose −3 dB point is the model's two-step bandwidth at N = 16. The bang-bang loop in lock has a higher small-signal gain, so the split overstates the random part. The figures at tt are listed below, from the `model` bench in CI at bf7ecc2 (model on schematic block parameters).

| Figure | tt |
|---|---|
| Run with device noise, limit cycle included | 2.23 ps |
| Noiseless run, limit cycle and fine quantization | 2.26 ps |
| Random part, root sum of squares of the split | 0.71 ps |
| Bandwidth of the split's linear loop | 6.50 MHz |
| Split of the random part | stage PMOS 32 %, cross-coupled pairs 30 %, stage NMOS 27 %, header 5 %, DAC 3 %, reference 3 % |

The jitter by source is plotted below.

![Integrated jitter by source at tt](img/jitter_by_source_tt.png)

*Figure 4. Integrated jitter at 4.0 GHz from 10 kHz to 100 MHz at tt, from the `model` bench in the clean-clone CI run at b64bac9 (model on schematic block figures). The bars give each source's random part through the matched linear loop, their root sum of squares (0.71 ps), the noiseless run (2.26 ps) and the run with every source (2.23 ps). The dashed line is the 5 ps limit.*

### 5.4 Reference spur

The reference spur at 4.0 GHz, from the `loop` bench in the clean-clone CI run at b64bac9 (rising edges of `clk_out` over the 32-cycle hold window of the whole transistor run) on the schematic, is listed below against the stretch limit of −35 dBc.

| Corner | tt | ss | ff |
|---|---|---|---|
| Reference spur at 4.0 GHz | −42.5 dBc | −40.7 dBc | −44.9 dBc |

## 6 Power

### 6.1 Analog blocks

The supply power of the analog blocks is listed below. The loop's total is the whole top level in lock at 4.0 GHz and N = 16. The blocks that have no row here have no separate figure.

| Block | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|
| DCO at its 4.0 GHz point | 1.34 mW | 0.83 mW | 2.22 mW | `dco` bench, CI at 8ebd23c | schematic |
| Whole top level at the same point | 1.53 mW | 0.95 mW | 2.55 mW | `dco` bench, CI at 8ebd23c | schematic |
| Ring's short deck with its loads, band 111 fine 156 | 1459.8 µW | no figure | no figure | `wires` bench at 7275f1e | schematic |
| Whole top level, band 111 fine 156, counter gated | 1539.3 µW | no figure | no figure | `wires` bench at 7275f1e | schematic |
| Counter, running at its top case | 33.7 µW | no figure | no figure | `counter` bench, recorded at b6fe900 | schematic |
| Counter, gated | 8.7 µW | no figure | no figure | `counter` bench, recorded at b6fe900 | schematic |
| Reference receiver | 3.2 µW | no figure | no figure | `refrx` bench, recorded at 6c295ae | schematic |
| Output buffer into 20 fF and its 5 fF wire, running | 78.1 µW | 77.3 µW | 78.9 µW | `outbuf` bench at 79a4a76 | schematic |
| Output buffer, gated | 2.7 µW | 2.5 µW | 3.1 µW | `outbuf` bench at 79a4a76 | schematic |
| Loop total in lock | 1.54 mW | 0.96 mW | 2.53 mW | `loop` bench, CI at bf7ecc2 | schematic |

The bias, the eight samplers, the phase buffers with their dummies and the kit cells that drive the codes have no separate power figure. Their power is contained in the top level's and the loop's totals. The counter's power at its top case at the four crossings is 22.2 to 43.9 µW (`make crossings` at 612ee5c).

### 6.2 Logic

The logic draws no supply power in the transistor run, where it runs in `d_cosim`. Its power comes from the OpenROAD flow after routing and parasitic extraction, at 250 MHz on the kit's slow library (SS, 0.63 V, 100 °C) with every data input toggling once in ten cycles. It is 1124 µW, of which 700 µW internal, 257 µW switching and 167 µW leakage (`flow` bench at 2ad329d, the same in CI at f3e03b5). The leakage is the cost of the LVT and SLVT cells that the half-period path from the falling-edge register of the sampler word needs, since the RVT netlist leaked 1.5 µW at its floorplan (Ikadro design failures, section 6.2). The figure is at the kit's slow library and not at tt, so it is not added to the loop's total.

## 7 Logic implementation and planted faults

### 7.1 Flow

The logic goes through the kit's stock OpenROAD flow at 250 MHz. Synthesis maps on the slow library, and every later step repairs and times at the slow and fast libraries together, with a 5 % early and late derate on cells and wires. The figures after routing and parasitic extraction are listed below, from the `flow` bench in CI at f3e03b5 on one thread, which equal those of its run at 2ad329d on four threads.

| Figure | Value |
|---|---|
| Worst setup slack, slow and fast | 59.7 ps and 472.4 ps (CI at b64bac9) |
| Worst hold slack, slow and fast | 62.0 ps and 20.0 ps (CI at b64bac9) |
| Violations left by the detailed router | 0 |
| Cells, without fill, decap and taps | 13435 (CI at b64bac9); 13499, of which 1436 flip-flops, at f3e03b5 |
| Cells by threshold | 11183 RVT, 644 LVT, 1672 SLVT |
| Cell area and utilisation of the core | 1763 µm², 41.1 % with the taps |
| Core and die | 4347 µm² and 4628 µm² (68 µm square) |
| Routed wire length | 50.4 mm (run at 2ad329d) |
| Power at 250 MHz, slow library | 1317 µW, of which 143 µW leakage (CI at b64bac9); 1124 and 167 µW at f3e03b5 |
| Flow time | 1428 s of wall time and 3472 s of CPU on four threads, beside the other benches (CI at b64bac9) |

The stock flow's LVS was not run, and no DRC deck beyond the router's own check was run on the layout. The routed block is drawn below.

![Routed logic block](img/logic_layout.png)

*Figure 5. The routed logic block on ASAP7, about 67 µm square, from the `flow` bench in the clean-clone CI run at b64bac9 (flow, after detailed routing and fill), drawn with `make flow-plot` and the kit's layer colours.*

### 7.2 Planted faults

Six planted faults show that the benches catch a slip that a designer could make. Each is a patch applied to a copy of the project, which then reruns the named row at every corner of that row. A fault is caught when an item of the row goes from met to missed. The faults are listed below, from the clean-clone CI run at b64bac9 where no other run is named. The model faults aim at the project row `bandwidth_tt`, the bandwidth row's limits at tt alone, so each reruns one model bench.

| Fault | Slip | Bench and row | Figure with the fault | Outcome |
|---|---|---|---|---|
| `header_length` | DCO supply header `Nhead` drawn at L = 40 nm instead of 20 nm | `model`, `bandwidth_tt` | 3.955 MHz at tt, in CI at b64bac9 and in `signoff sim` of a patched copy of 639d43e (3.74 and 4.28 MHz at ss and ff in CI at f3e03b5, when it ran every corner) | caught |
| `dac_mirror` | Fine DAC's bias mirror `Nmir` drawn 1 to 1 instead of 4 to 1 | `model`, `bandwidth_tt` | 4.06, 4.04 and 4.49 MHz at tt, ss and ff | not caught at any corner, listed in the pending list |
| `ldo_inputs_swapped` | Regulator's amplifier inputs swapped, so its loop turns positive | `ldo_short`, `ldo_reg_error` | 582, 596 and 574 mV at tt, ss and ff, the node latched at ground (54f4c91, run by `signoff sim` on a patched copy) | caught at every corner |
| `outbuf_latch_phase` | Output buffer's enable latch clocked on the wrong phase | `outbuf`, `outbuf_pulse` | 0 % at tt, ss and ff | caught at every corner |
| `lock_count` | Lock counter compared with 32 instead of 31, so the flag rises one error late | `logic`, `logic_bench` | 98 failed checks | caught |
| `leakage_eco` | Every LVT and SLVT cell of the routed block swapped for its RVT twin without timing | `flow`, `flow_setup` | −1132.8 ps at the slow corner | caught |

The `dac_mirror` figures at every corner come from the fault's run on the `bandwidth_tt` row in the clean-clone CI run at b64bac9 (tt) and from `model` bench runs of the patched project at d2e9ed5 (ss and ff), with 4.30, 4.51 and 4.45 MHz without the fault. Before the threshold deck's repair (Ikadro design failures, section 4.18) the deck stopped at ff under this fault, which gave no figure there. The DAC's sources have only the header's drop across them, so the fourfold bias raised the DCO gain at the 4.0 GHz code by only 31 %, and the gain trim took it up. The longer header of `header_length` conducts less, so the DAC's share of the ring's supply and the fine range grow by half, and the least one-step bandwidth falls below 4 MHz at tt and ss.

## 8 Regulated DCO

### 8.1 Design

The regulated DCO puts the ring on its own supply node, which a regulator holds at a reference that does not depend on the supply (Ikadro architecture, section 7.1). The top level does not yet carry it, so the specification's rows judge the ring on its fully-on header, which the top level, the transistor loop and the `phases` bench carry. The `dco_reg` and `model_reg` benches run the regulated DCO, and the project's rows of section 8.2 hold it to the limits of the specification's DCO and loop rows beside its own. Its three blocks are listed below.

| Block | Design |
|---|---|
| vref | A weak-inversion beta multiplier sets a PTAT current over a kit resistor, and the output branch adds the PTAT drop on a second resistor to the threshold of a diode-connected NMOS, near 0.39 V and nearly flat over temperature. An 8 MΩ, 2 pF filter follows, shorted by a start pulse so that the 30 µA branch charges it. A buffer with a gain of 1.533 drives vref through a 1024-fin pass device in weak inversion, compensated from the pass gate to the supply. |
| ldo | A 600 µA LVT amplifier drives a 1536-fin LVT pass device onto the ring node, compensated by 700 fF from its output to the node. A 288 µA floor keeps the loop stable while the ring is held. The tail and DAC biases pass 2 MΩ, 1.5 pF filters, shorted for about 90 ns after `en` (130 ns at ss). |
| fine DAC (in ldo) | The fine code steers binary sinks of 1 µA a unit between the set node, 105 Ω below vref, and vref itself, so vref carries the same load at every code and a code moves the set point by about 0.105 mV. The unit is the bias line's PTAT current, so the step in millivolts follows a resistor ratio. |
| dcoreg | The four-stage ring with its bank cut to 9 fF of fixed load and a 1.45 fF unit a phase, with no header and no DAC on its node. |

### 8.2 Rows

The project's rows of the regulated DCO are listed below. Every figure is from the schematic, and each column names its run.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| vref_level (vref_level_ss at ss) | 0.55 to 0.62 V (0.585 to 0.605 V at ss) | 0.582 V | 0.597 V | 0.574 V | `vref` bench at 8a1ac98 |
| vref_line, settled move over the supply's | ≤ 0.02 V/V | 0.0011 | 0.0094 | 0.0006 | `vref` bench at 8a1ac98 |
| vref_step, 30 to 50 ns after a 10 mV step | ≤ 0.3 mV | 0.019 mV | 0.265 mV | 0.010 mV | `vref` bench at 8a1ac98 |
| vref_start, to within 0.5 mV | ≤ 100 ns | 32.9 ns | 54.8 ns | 23.8 ns | `vref` bench at 8a1ac98 |
| vref_current | ≤ 100 µA | 81.6 µA | 84.0 µA | 77.9 µA | `vref` bench at 8a1ac98 |
| ldo_pm_low and ldo_pm_top | ≥ 45° | 71.2° and 79.3° | 74.8° and 88.3° | 73.2° and 79.6° | `ldo` bench, tt at 54f4c91, ss at 8a1ac98, ff at 0ef42c6 |
| ldo_line_top and ldo_line_low | ±100 mV/V | −8.7 and −46.8 | 70.5 and −47.5 | 2.3 and −42.8 | as above |
| ldo_load, top band less band 0 | ±1.1 mV | −0.07 mV | −0.90 mV | −0.42 mV | as above |
| ldo_latched and ldo_ring_start | none, ≤ 8 ns | none, 4.01 ns | none, 4.13 ns | none, 4.01 ns | as above |
| ldo_reg_error (`ldo_short`) | ≤ 10 mV | 1.43 mV | 1.55 mV | 0.49 mV | `ldo_short` bench at 54f4c91 |
| ldo_noise, at 1 MHz | ≤ 1.5 nV/√Hz | 14.9 (missed) | 15.9 (missed) | 16.3 (missed) | as the `ldo` rows |
| dco_reg_low and dco_reg_high | ≤ 2.0 GHz, ≥ 4.0 GHz | 0.921 and 6.18 GHz | 0.625 and 4.83 GHz | 1.499 and 8.20 GHz | `dco_reg` bench (named `dco` then), ss and ff at 8a1ac98, tt at 54f4c91 |
| dco_reg_overlap | ≥ 25 % | 70.8 % | 66.7 % | 73.2 % | as above |
| dco_reg_start_top | ≤ 2.0 ns | 0.787 ns | 1.012 ns | 0.592 ns | as above |
| dco_fine_margin | ≥ 32 codes | 88.5 codes | 83.1 codes | 91.8 codes | as above |
| dco_push_dc | ≤ 0.03 % a mV | 0.0164 | 0.0081 | 0.0113 | as above |
| dco_push_step | ≤ 0.03 % a mV | 0.0132 | 0.0061 | 0.0087 | as above |
| dco_gain_flat, codes 32 to 223 against 128 | ≤ 15 % | 1.15 % | 4.87 % | 0.88 % | as above |
| dco_fine_step, 32 codes to 90 % | ≤ 2 ns | 0.510 ns | 0.926 ns | 0.329 ns | as above |
| dco_fine_tail, from 4 ns on | ≤ 5 % | 1.82 % | 1.52 % | 3.20 % | as above |
| dco_power, ring, regulator and reference | ≤ 2.5 mW at tt | 1.59 mW | 1.35 mW, not judged | 1.91 mW, not judged | as above |
| model_reg_relock, worst of 72 moves | ≤ 200 cycles | 109 cycles | 109 cycles | no figure | `model_reg` bench (named `model` then) at 54f4c91, model |
| model_reg_bandwidth | 4 to 10 MHz | 10.85 MHz (missed) | 10.24 MHz (missed) | no figure | as above |
| model_reg_peaking | ≤ 1.5 dB | 0.70 dB | 0.52 dB | no figure | as above |
| model_reg_jitter and its 4 ps stretch limit | ≤ 5 ps at tt | 4.24 ps (stretch missed) | not judged | not judged | as above |
| supply_step_hold, after +10 and −10 mV | ≥ 80 µs | 80 µs | 80 µs | no figure | as above |

The ff figures of the `ldo` rows were taken with the first reference (779d5e3) and the regulator before its start fix. On the rebuilt blocks the bench stops at ff, because the operating point of its small-signal decks does not converge (Ikadro design failures, section 7.14), so ff has no figure on them yet. On the first reference the line and load rows missed at ss, where its set point left the pass device in dropout (Ikadro design failures, section 7.9). The noise row stands out of reach after three recorded attempts. The series resistor alone gives 1.5 to 1.7 nV/√Hz, and most of the rest is the reference buffer's own noise, which its 80 µA cannot lower (Regulator noise, attempt 3). The node's peak after a 10 mV supply step is 6.2 and 6.6 mV at ss and 4.5 and 6.2 mV at tt, against a stretch goal of 5 mV, and it settles within 0.2 mV of the regulation error in 0.8 to 2.1 ns.

### 8.3 Regulated DCO at the 4.0 GHz code

The DCO figures of the regulated ring are listed below, from the `dco_reg` bench (named `dco` at the runs of section 8.2) on the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| Range, band 0 fine 0 to band 127 fine 255 | 0.921 to 6.18 GHz | 0.625 to 4.83 GHz | 1.499 to 8.20 GHz |
| Least band overlap, largest band step, least fine range | 70.8 %, 3.62 %, 12.2 % | 66.7 %, 4.08 %, 12.0 % | 73.2 %, 2.95 %, 10.9 % |
| Band for 4.0 GHz at fine 128, DCO gain there | 115, 2.01 MHz a code | 124, 1.92 MHz a code | 95, 1.85 MHz a code |
| Pushing in the half cycle after a 10 mV step, worse side | 0.068 % a mV | 0.167 % a mV | 0.022 % a mV |
| Regulated node and ring current | 0.570 V, 1.037 mA | 0.584 V, 0.855 mA | 0.563 V, 1.351 mA |
| Power of ring, regulator and reference | 0.59, 0.75 and 0.25 mW | 0.50, 0.62 and 0.23 mW | 0.76, 0.89 and 0.26 mW |
| Bench CPU time | 2333 s | 2390 s | 2578 s |

Every run enables the ring 128 ns after `pll_en`, as the sequencer does, and that pre-roll runs at the bench's 4 ps largest step, so the bench costs five to seven times the bench of the ring on its header (Ikadro design failures, section 7.5).

### 8.4 Open work on the regulated DCO

The items not yet done are listed below.

| Item | State |
|---|---|
| Model on the rebuilt blocks (`model_reg`) | At ss the relock (109 cycles), the peaking (0.515 dB) and the new supply-step row (a 10 mV step held for 80 µs) are met, and the bandwidth row is missed at 10.24 MHz, because the fine range at the 4.0 GHz code is still 12.8 % (Ikadro design failures, section 7.16). At tt the relock, peaking, jitter (4.24 ps) and supply-step rows are met, and the bandwidth row is missed at 10.85 MHz with a fine range of 13.5 %, as is the jitter stretch limit of 4 ps. At ff the bench stops on the supply step's settling fit. On the first reference the regulator's noise was 96 % of the jitter's random part (Ikadro loop model, section 4.10) |
| Crossings and doubled wire loads | Every `dco_reg` row holds at slow and cold, at fast, hot and low, and at twice the wire load at ss and ff (Ikadro design failures, section 7.8). The passive crossings and twice the load at tt are not yet run on the rebuilt blocks, and the regulator's small-signal decks stop at slow and cold (section 7.10) |
| Slow supply ramp | With `pll_en` high through a 400 ns supply ramp the start pulses end early, and on the rebuilt blocks the ring node is still at 0.07 V at 500 ns at ss (Ikadro design failures, sections 7.9 and 7.15) |
| Regulator noise | 16 nV/√Hz against 1.5 nV/√Hz, out of reach after three attempts |
| Regulator bench at ff | The operating point of the small-signal decks does not converge on the rebuilt reference, so the `ldo` rows have no figure at ff (Ikadro design failures, section 7.14) |
| CI | Not run on a clean clone with the regulated DCO's benches. One corner of the `dco` bench costs about 2400 to 2600 s of CPU and the `model` bench 2900 to 3600 s, so the budget of 250 minutes is not expected to hold |

## 9 Open items

The items left open in this release are listed below, each with its reason.

| Item | Reason |
|---|---|
| agree_overshoot | Unmet and recorded out of reach after three attempts (section 3.4). The averaged overshoot is only a few per cent of the step and is set by where the limit cycle starts. The best figure is 58 % (attempt 2, worst corner tt), and 57.6, 35.2 and 6.33 % at tt, ss and ff in CI at b64bac9 |
| Fault `dac_mirror` | Not caught at any corner (4.06, 4.04 and 4.49 MHz), because the gain trim takes up the DAC's higher gain (section 7.2). The fault `header_length` covers the model's rows |
| Doubled wire loads | The bandwidth at tt (3.93 MHz) and lock at ss miss at twice the wire loads (section 4.2). A sampler with less load on its internal nodes, or a reference path that delays the samplers' clock less, is not built |
| Supply steps | A step of 1.75 to 2 mV drops the lock flag (section 4.4), a 10 mV step drops lock at every corner, and after −10 mV the relock passes 200 cycles and the bandwidth 10 MHz. The ring has no supply rejection. The regulated DCO moves 0.006 to 0.009 % a mV 30 to 50 ns after a 10 mV step at ss and ff (section 8.2), and the loop does not yet run on it |
| Code drift | A drift of 32 codes moves the bandwidth past 4 or 10 MHz, because the gain is trimmed only at calibration (section 4.5) |
| Regulated DCO | Built as blocks and run by the `dco_reg`, `model_reg`, `ldo` and `vref` benches, with the items of section 8.4 still open. The top level and the transistor loop do not yet carry it |
| Fine-code modulator | A first-order modulator on the PI filter's fraction, so that the lock point's sub-code offset no longer spreads the bandwidth, is later work (Ikadro architecture, section 7.2) |
| Fast moves | A move that starts the phase loop at once from a table entry stored in lock, for a relock of at most 45 cycles, is later work (Ikadro architecture, section 7.2) |
| Layout | No analog block is drawn, so no figure comes from an extracted netlist. The logic's layout has had no LVS and no DRC beyond the router's own check |
| Whole 300 ns transistor run | Last made at the earlier gain of 0.115, not at the trimmed gain of 0.13 |
| CI time | The clean-clone run at b64bac9, which shared the machine with other simulations, took 59.6 minutes of wall time and 292.3 of CPU, past the 55 and 250 allowed. No run on a 2-core machine has been made |
