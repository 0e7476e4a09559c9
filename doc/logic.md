# Ikadro logic

## 1 Description

The logic turns the eight sampler bits and the DCO count into the band, the fine code and the block enables. It runs on the reference clock `clk` (250 MHz) with a synchronous active-high reset `rst`. The samplers decide on the rising reference edge, and the logic captures their word on the falling edge, when it is stable. The codes are updated on the next rising edge, so the phase loop has one reference cycle of latency. The counter loads its count one to two DCO periods after the rising edge, which at the DCO's lowest frequency (about 0.6 GHz) is as late as 3.4 ns, so `count` and `half` are read at the next rising edge and paired there with the word held from the same reference edge. The total phase therefore comes one cycle after the error.

The logic has two modes, chosen by the enable bit of CTRL. In manual mode the band, the preset fine code, the gains, the target threshold and the enables come straight from the registers, and the phase loop runs from the preset when the run bit is set. The transistor loop run uses this mode. In automatic mode the logic powers the blocks up, calibrates the band, fine code and gains of every N from 8 to 16, moves to the N register's value and locks, and it keeps the loop locked through later moves. The reference receiver and the bias run from the chip-level enable `pll_en` of the analog top level, because the logic is clocked by the receiver, so `bias_en` and `rx_en` are driven out but connected to nothing yet.

The logic is built from the modules listed below.

| Module | Function |
|---|---|
| `phase_decode` | Sampler word to bin, validity, phase error and total phase |
| `phase_advance` | Total-phase advance over one reference cycle, with the counter's wake-up counts discarded |
| `pi_filter` | Type-II PI filter with a saturating integrator and preset load |
| `band_search` | Binary search of the band at mid-scale fine code, with a neighbour step |
| `gain_trim` | DCO gain D from a 64-code fine step, and its reciprocal by a serial divider |
| `freq_loop` | Frequency loop on the fine code, with band steps at or near a rail and run-out |
| `loop_select` | Choice between the phase and frequency loops, hand-over and round trips |
| `lock_detect` | Lock, counter gating in lock and the harmonic check |
| `sequencer` | Power-up, oscillation check, calibration of every N, table of codes and gains, moves |
| `regs` | Register block on the bus |
| `ikadro_logic` | Top level: capture of the word and the count, modes and output selection |
| `ikadro_cosim` | Wrapper with vector ports for `d_cosim` |

## 2 Phase detector

Sampler k is 1 when ring phase `p[k]` is above `p[k+4]` at the rising reference edge. For a DCO phase in bin b, that is between b/8 and (b+1)/8 of a cycle after the rising crossing of `p0`, the bits `q[b-3]` to `q[b]` (modulo 8) are 1 and the other four are 0. These eight words are the legal words.

The bin is the legal word nearest to the sampler word in Hamming distance. A word one bit away from exactly one legal word is decoded to that word's bin. A word one bit away from two legal words (a run of three or five ones) lies on a threshold and is decoded to the earlier of the two bins. In both cases `valid` is asserted. A word two or more bits from every legal word deasserts `valid`, and the phase loop then holds its codes for that cycle. Of the 256 possible words, 56 are valid.

The target is a sampler threshold, the lower edge of bin `target`, so the error has no zero code. The error is counted in half-steps (a step is one bin) and takes the odd values from −7 to +7:

err = 2 · wrap(bin − target) + 1, with wrap to −4..3.

A positive error means the DCO phase is beyond the target, so the DCO leads and the fine code must fall.

The total DCO phase in eighths of a cycle, modulo 512, combines the count with the bin. The counter delivers `count` (modulo 64) at the first retimer edge k0 that saw the reference edge, and `half` is 1 when the reference edge came more than about half a cycle before k0. The coarse estimate is E = 8 · count − 6 when `half` is 1 and E = 8 · count − 2 otherwise. The total is the value congruent to the bin modulo 8 that is nearest to E, that is E + wrap(bin − E). This keeps the total correct where the count changes inside a TDC bin. For example, with a retimer edge 20 ps after the `p0` crossing at 4.0 GHz, reference edges 15 ps and 25 ps after the crossing of cycle 20 give count 20 without `half` and count 21 with `half`, and both decode to a total of 160. The total is exact while the samplers decide within ±0.25 cycle of the retimer's sampling point (its clock delay less its setup time), less the error of the `half` threshold from half a cycle.

The samplers in fact decide after the retimer, by the retimer's sampling point after the `p0` crossing plus their own offset. In the model bench's threshold runs (schematic) this lag is 39 to 40 ps at ff, 51 to 53 ps at tt and 66 to 68 ps at ss, which is 0.08 to 0.27 cycle between 2.0 and 4.0 GHz. At ss it passes a quarter cycle above 3.7 GHz, and a word sampled just past three quarters of a cycle with `half` set then decodes to a total eight eighths low. Automatic mode therefore takes the coarse estimate two eighths later, E = 8 · count − 4 when `half` is 1 and E = 8 · count otherwise, which keeps the total exact for any lag from 0 to half a cycle. That leaves 39 ps below the shortest lag (ff) and 57 ps above the longest (ss at 4.0 GHz), less the error of the `half` threshold. Manual mode keeps the estimate above, so PHASE reads there as in the earlier phase-loop-only logic.

## 3 Frequency measurement

Every frequency figure of the logic is a sum of advances, where the advance is the difference of two successive totals modulo 512. The DCO moves 0 to 211 eighths a reference cycle (up to 6.6 GHz), so the difference is read as unsigned and a sum of advances over any number of cycles is exact to one eighth at its two ends. At N the advance is 8N eighths when the DCO runs at N times the reference.

The advance seen at rising edge X spans edges X − 3 to X − 2. A change of band or fine code made on edge F is therefore first seen whole at edge F + 4, and every block that measures skips the three advances after its own change.

The counter holds its count while `cnt_en` is low. After every rise of `cnt_en` the counts of the first two edges are discarded, together with the count of the edge on which the enable rose. An advance is good when both of its totals come from counts loaded with the counter running for at least four edges, and only good advances are summed.

## 4 PI filter

The filter holds a signed integrator I in Q11.12 and updates on every reference cycle in which the phase loop runs and the word is valid:

I[n] = sat(I[n−1] − Ki · err[n])

fine[n] = sat(round(I[n] − Kp · err[n]))

The proportional term is taken about the updated integrator. Rounding is to the nearest code with halves rounded up. Both saturations are at 0 and 255, and the integrator stops at these ends so that it never winds up. Kp and Ki are unsigned Q4.12 in fine-code LSB per half-step of error. The loop gain in DCO cycles per reference cycle is Kp · 16 · Kdco · Tref, with Kdco in Hz per LSB, so a DCO gain of 1.5 MHz per LSB needs Kp of about 1.35 for the loop gain of 0.13, and Ki = Kp/64.

While the phase loop is stopped, the integrator is loaded with the preset on every edge and the fine code with its rounded value, so the DCO already runs at the preset code when the loop starts. The `run` flag rises on an edge, where the preset is loaded once more and no error is applied. From the following edge on, the filter steps every cycle. After reset the integrator holds 128.0 and the fine code is 128. The filter never changes the band.

In manual mode the preset is PRESET_FINE, the gains are KP and KI, the target is PRESET_TARGET, and `run` follows the run bit of CTRL one edge later. Clearing the run bit returns both codes to the preset. In automatic mode the preset is the frequency loop's code, the gains are those of the current N, and `run` is the selector's choice of the phase loop.

## 5 Automatic operation

### 5.1 Power-up and oscillation check

Setting the enable bit of CTRL starts the sequencer. It asserts `bias_en` and `rx_en` for 33 cycles, which covers the bias settling of 100 ns, and then `dco_en` and `cnt_en`. The DCO runs at band 96 (or the top enabled band if lower) and fine code 128 while the logic checks that it oscillates. The check passes on two good advances in a row of at least 32 eighths (four counts a cycle, 1 GHz). Without them within 64 cycles the no-oscillation error is set and the sequencer stops.

### 5.2 Calibration of every N

The sequencer then calibrates N = 8 to 16 in turn. Each N takes a band search, a centring of the fine code and a gain trim, and the result is stored in a table of band, fine code, D and the reciprocal of D.

The band search sets the fine code to 128 and finds the band by successive approximation over seven steps of four cycles, from band 64 down to the last bit. Each step judges the one clean advance of its band against 8N. A band with an advance above 8N is rejected, and a trial above the top enabled band is rejected without a measurement. The last band kept and the last band rejected are neighbours. An eighth step measures the kept band if no band was kept, else the band above it if enabled, and the band whose advance lies nearer to 8N is chosen. The search takes 34 cycles. The advance of one cycle has a resolution of 31.25 MHz, against band steps of 2 to 5%, so a wrong choice is always between neighbours that both reach the target.

The frequency loop (section 5.4) then centres the fine code from 128.0 with the nominal gain of D = 5.75 N (rounded), and the centring ends when the loop is settled, at run-out, or after 1024 cycles.

The gain trim measures the total phase over 32 good advances at the centred code less 32 and again at the centred code plus 32, after three skipped advances at each. The window is shifted to stay inside 0 to 255. D is the difference of the two sums, in eighths over 32 cycles for 64 codes. A D below half or above twice the nominal value sets the trim-failure error, and D is clamped to the bound it crossed, so the stored D always lies within half to twice the nominal value (23 to 184 over N = 8 to 16). A restoring divider then forms R = 2^24 / D in 25 cycles. The gains of the phase loop follow from R:

Kp (Q4.12) = R · 545260 / 2^24, which is 0.13 · 8 · 32 · 64 / (16 · D) LSB per half-step

Ki = Kp / 2^(4 + s), with s from GAIN (s = 2 after reset, so Ki = Kp/64)

The constant sets a correction of 0.13 DCO cycle a cycle of error. At N = 16 with 1.4 MHz a code, D is about 92 and Kp about 1.45 LSB a half-step. The detector's gain under a reference phase modulation of one to two TDC steps peak lies below its linear gain, and 0.13 places the loop model's jitter transfer over that range within 4 to 10 MHz with even margins at tt, ss and ff (Ikadro loop model, section 4.3). The earlier 0.115 left 4.13 MHz at tt. The frequency loop's gain is G = R / 2^9 = 2^15 / D in Q8.

### 5.3 Moves and hand-over

After the last N, and after every write of N, BAND or GAIN once calibrated, the sequencer moves to the N register's value. It loads the frequency loop with the stored band, clamped to the top enabled band (or the override band, which is never above the top enabled band, section 6), and the stored code, takes the gains of that N (or the GAIN override), and the selector starts in the frequency loop. A move is never reported as a loss of lock.

The frequency loop runs until it is settled. The selector then hands over to the phase loop: the integrator is loaded with the frequency loop's code, and the target becomes the bin of the current word, the threshold just below the sampled phase, so the first error is +1/2 step. Lock is declared after 32 valid errors of ±1/2 step in a row, and the selector then resets its count of round trips. `out_en` rises at the first lock and stays high until the enable bit is cleared or the calibration is restarted (section 6). While locked, the table entry of the current N follows the integrator and the band in use, so a later move to that N starts from the band and code last in use, also after the frequency loop has stepped the band at a rail. A write that starts a move clears the lock flag on its next edge, and STATUS reads it clear from the cycle after the write. The sequencer loads the move's entry one cycle later, when the previous N's pair is still in the integrator, so the entry is not written in that cycle either. A move that ends without lock, at a run-out or on another write, therefore leaves the entry of its N as it was.

### 5.4 Frequency loop

The frequency loop sums 16 good advances, after skipping three after its own change, and takes the drift as the sum less 128N eighths. A window whose drift exceeds one step moves the code, held in Q8.8, by drift · G. A drift of one step is within the quantization of the total phase, so a window within one step changes nothing, and the next window follows it without a gap. When that window is within one step as well and the two together drift by at most one step over 32 cycles, the true drift is under one step over 16 cycles, and the loop is settled. This is the hand-over condition. A pair that drifts by more moves the code by half its drift times G. A correction that reverses the sign of the last one is halved, down to an eighth, to stop the loop alternating about the code it needs. The code saturates at 0 and 255.

The band is changed only by this loop, and only at or near a rail. A window measured with the code at 255 that still asks for a higher frequency steps the band up, and one at 0 asking for a lower frequency steps it down. The code stays at the rail for that step, and the next window moves it by the measured frequency step. When the band cannot step (top enabled band, band 0, or a band override), the run-out error is set and the loop stays at the rail.

A loop that settles with the code above 223 or below 32 is not settled yet. The residual drift is then below what a window resolves, but the phase loop's dither and its proportional steps would reach the rail from there, and the rail trip would hand the loop back on every attempt until the round-trip error. The band steps towards that rail instead, with the code kept, and the next windows move the code by the measured band step before the loop settles again. The same holds during calibration, so a stored code lies within 32 to 223 wherever the bands allow. In the model bench's DCO tables (schematic) a band step taken 32 codes from a rail moves the code by at most 148 codes, so it never lands near the other rail. To avoid alternation with a wider step, such a band step is never taken against the previous one since the last load. With the band fixed or at its end, the loop settles near the rail.

### 5.5 Loop selection

The phase loop is the default once handed over. The selector returns to the frequency loop when any of the following holds:

- the unwrapped error stays beyond ±4 steps for four valid samples, where the unwrapped error is the first error after the hand-over plus the cycle-to-cycle differences of the error, each wrapped to −4..+3.5 steps;
- the fine code is at 0 or 255;
- the phase loop has not locked 64 cycles after the hand-over;
- the harmonic check fails.

The first two conditions are blanked for 24 cycles after each hand-over. A start step of 62.5 ps or a reference phase modulation of two steps peak at 4 to 7 MHz stays under 2.5 steps unwrapped, while a frequency step beyond the proportional path's reach (about 12.6 MHz) passes 4 steps within a few cycles. The fifth return in one acquisition, counted from a move or from the last lock, sets the round-trip error, and the selector keeps trying. A return from the locked phase loop sets the loss-of-lock error.

### 5.6 Counter gating and harmonic check

In lock `cnt_en` is low except for six cycles in every 256, counted from the lock. Those six cycles give two good advances (three in the first window, since the counter was already running). Sixteen cycles into each window the drift of the summed good advances from 8N eighths a cycle is compared with four steps. In lock the total phase moves only as the sampled phase does, by less than four steps over these cycles, so a drift of four steps or more is a count error or a wrong harmonic, and the selector leaves the phase loop. A wrong harmonic drifts by eight steps a good advance. The check relies on the total being exact at every sampled phase, which the later coarse estimate of section 2 provides at every corner. The frequency loop wakes the counter again when it takes over.

### 5.7 Sequencer states

The state is read in STATUS. The states are listed below.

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

## 6 Special cases

A run-out during calibration (for example N = 16 with the top bands disabled at the slow corner) sets the run-out error, and that N is trimmed and stored at the rail so that calibration goes on. A move to that N then runs out again, and the loop stays in the frequency loop at the rail with the error set. A BAND write that disables the band in use acts through a move, which clamps the stored band to the top enabled band, and the frequency loop steps down from there or reports run-out.

A start written during a gain trim sends the sequencer back to the oscillation check, while the trim runs on unused. The sequencer's next start of a trim restarts it from its low window in whatever state it has reached, and an end of the old trim in the cycle of that start is ignored. The D stored is therefore the one measured on the band and code chosen after the start.

A start written during a band search is handled in the same way. The sequencer's next start of a search restarts the search in progress, and an end of the old search in the cycle of that start is ignored, so the centring always begins on a band measured after the start.

With the override bit of BAND set, the search is skipped, every N is calibrated and moved on the override band, and the frequency loop never steps the band. In lock the table entry then keeps its stored band, and takes the code only when the override band is that band. Neither is stored in the cycle of a write that starts a move, because on the write that clears the override the override band is still in use, and the move then loads the pair stored before it. With the override bit of GAIN set, Kp is GAIN[11:0] (Q4.8) at the next move. The integral shift s of GAIN applies in both cases.

Writes of N, BAND or GAIN during calibration take effect at the move that ends it. Setting the start bit of CTRL after power-up reruns the oscillation check and the whole calibration, and it also leaves the stopped state. On the edge after the write the logic clears `out_en` and leaves the phase loop, and the sequencer enters START on the next edge, where the lock flag falls. The output returns at the next lock. The output buffer retimes `out_en` and still passes one or two DCO edges after it falls, so the codes are held for that cycle to keep those edges at the locked frequency and not at the check band (5.12 GHz in the ff table of the logic bench). Clearing the enable bit returns the outputs to the registers of manual mode at once and the sequencer to IDLE. The soft-reset bit resets the whole logic, registers included, on the next edge, as `rst` does.

A DCO whose fine gain lies beyond the trim's range sets the trim-failure error, and the N concerned runs with D at the bound it crossed. Its gain is then nearer the DCO's own than the nominal value would give, but the loop gain still differs from 0.13 by the ratio of the true D to the bound. In the logic bench's `gain_trim_clamp` cases, with the fine gain of its DCO tables scaled by 0.4, the model's one-step bandwidth at N = 16 is 2.71, 2.95 and 3.15 MHz at tt, ss and ff, against 1.55 MHz at tt when the nominal D was stored instead. Scaled by 2.5 it is 10.78, 10.57 and 14.53 MHz. The bandwidth row can therefore be missed at an N whose trim failed.

A request that the logic cannot serve is refused and flagged in the request bit of ERROR. These requests are a write of N outside 8 to 16 (in bits 4:0) and, in automatic mode, a BAND write with the override bit set and an override band above the top enabled band in the same word. A refused write changes no register and starts no move, so the loop stays locked where it was and the register reads back its previous value. The top enabled band cannot be lowered below an override in force either, because that write carries the override and is refused whole. The override must be cleared or lowered first.

In manual mode writes of N and GAIN and the fields of BAND other than the band act on nothing. A BAND write there is never refused, because manual mode drives the band as written. An override beyond the top enabled band can therefore be left in place when the enable bit is set. Every start (the enable bit set, or the start bit) and every move then flags the request, and the sequencer uses the top enabled band as the override band, so no band above it is driven. The register keeps the value written.

## 7 Register map

The register bus is synchronous to `clk`. A write takes place on the rising edge when `bus_en` and `bus_we` are both asserted. `bus_rdata` follows `bus_addr` without a clock. The registers are listed below.

| Address | Register | Access | Reset | Contents |
|---|---|---|---|---|
| 0 | CTRL | R/W | 0x0000 | Manual enables and run, enable, start, soft reset |
| 1 | N | R/W | 0x0010 | N |
| 2 | BAND | R/W | 0x7F00 | Band override and top enabled band |
| 3 | GAIN | R/W | 0x2000 | Gain override and integral shift |
| 4 | STATUS | R | 0x0000 | Lock, loop, state and band |
| 5 | FINE | R | 0x0080 | Fine code |
| 6 | ERROR | R/W1C | 0x0000 | Sticky error flags |
| 7 | KDCO | R | 0x0000 | Trimmed DCO gain of the N register's value |
| 8 | PRESET_FINE | R/W | 0x8000 | Preset fine code, Q8.8 |
| 9 | PRESET_TARGET | R/W | 0x0000 | Target threshold |
| 10 | KP | R/W | 0x1000 | Proportional gain, Q4.12 |
| 11 | KI | R/W | 0x0040 | Integral gain, Q4.12 |
| 12 | PHASE | R | | Total phase |
| 13 to 15 | | R | 0x0000 | |

The fields of these registers are listed below. Bits not listed read as 0.

| Register | Bits | Field |
|---|---|---|
| CTRL | 0 | `bias_en` in manual mode |
| CTRL | 1 | `rx_en` in manual mode |
| CTRL | 2 | `dco_en` in manual mode |
| CTRL | 3 | `cnt_en` in manual mode |
| CTRL | 4 | `out_en` in manual mode |
| CTRL | 5 | Run of the phase loop in manual mode |
| CTRL | 8 | Enable of automatic operation |
| CTRL | 9 | Start calibration, clears `out_en` until the next lock, self-clearing, reads 0 |
| CTRL | 10 | Soft reset, self-clearing, reads 0 |
| N | 4:0 | N, 8 to 16, a write starts a move, a write outside is refused |
| BAND | 6:0 | Override band, and the band driven in manual mode |
| BAND | 14:8 | Top enabled band |
| BAND | 15 | Override enable, a write with the override band above the top enabled band is refused in automatic mode |
| GAIN | 11:0 | Kp override, Q4.8 LSB per half-step |
| GAIN | 14:12 | Integral shift s, Ki = Kp / 2^(4+s) |
| GAIN | 15 | Override enable |
| STATUS | 6:0 | `band` |
| STATUS | 13:8 | Sequencer state |
| STATUS | 14 | Loop in use, 1 for the phase loop (`run`) |
| STATUS | 15 | Locked |
| FINE | 7:0 | `fine` |
| ERROR | 0 | Band run-out |
| ERROR | 1 | Trim failure |
| ERROR | 2 | No oscillation |
| ERROR | 3 | More than four round trips |
| ERROR | 4 | Loss of lock |
| ERROR | 5 | Request the logic cannot serve (`request`) |
| KDCO | 9:0 | D in eighths over 32 cycles for 64 codes, clamped to half to twice 5.75 N, 0 before calibration |
| PRESET_FINE | 15:0 | Fine code and fraction, Q8.8 |
| PRESET_TARGET | 2:0 | Target threshold |
| KP | 15:0 | Kp, Q4.12 |
| KI | 15:0 | Ki, Q4.12 |
| PHASE | 8:0 | Total phase in eighths |

An error flag is set by its event and cleared by writing 1 to its bit. An event in the same cycle as the clearing write keeps the flag set.

## 8 Co-simulation

The logic runs in ngspice through the XSPICE `d_cosim` model, with the top level Verilated by the `vlnggen` script. The wrapper `ikadro_cosim` gives the instance one 39-node input list and one 28-node output list. The first node of each list is the most significant bit. The input bits are listed below.

| Nodes | din bits | Signal |
|---|---|---|
| 0 | 38 | `clk` |
| 1 | 37 | `rst` |
| 2 | 36 | `bus_en` |
| 3 | 35 | `bus_we` |
| 4 to 7 | 34:31 | `bus_addr[3:0]` |
| 8 to 23 | 30:15 | `bus_wdata[15:0]` |
| 24 to 31 | 14:7 | `q[7:0]` |
| 32 to 37 | 6:1 | `count[5:0]` |
| 38 | 0 | `half` |

The output bits are listed below.

| Nodes | dout bits | Signal |
|---|---|---|
| 0 to 6 | 27:21 | `band[6:0]` |
| 7 to 14 | 20:13 | `fine[7:0]` |
| 15 | 12 | `bias_en` |
| 16 | 11 | `rx_en` |
| 17 | 10 | `dco_en` |
| 18 | 9 | `cnt_en` |
| 19 | 8 | `out_en` |
| 20 to 23 | 7:4 | `err[3:0]` |
| 24 to 26 | 3:1 | `bin[2:0]` |
| 27 | 0 | `run` |

In the Verilog the input is two ports, `din_high[21:0]` (nodes 0 to 21) and `din_low[16:0]` (nodes 22 to 38). The `vlnggen` shim sets an input bit with a 32-bit shift, so a single port wider than 32 bits would put its upper bits on the wrong signals. Verilator orders ports by storage size, and both halves are wider than 16 bits, so they stay in declaration order. The build checks this order in the generated headers.

The model line must set the output delay, which defaults to 1 ns:

```
.model ikadro d_cosim simulation="build/cosim/ikadro_cosim.so" delay=10p
```

The bridges around the instance also default to 1 ns delays and edges and must be given delays and edges of about 20 ps or less.

A `d_cosim` instance whose library cannot be loaded reports the failure and lets the simulation run with its outputs at 0, so every deck must check the codes it reads.

## 9 Verification

The testbenches are self-checking and run under Icarus Verilog with `make rtl-test`. Each prints its count of passed and failed checks, and every failed check is printed by name. The figures below come from that run on the RTL, with behavioural models of the DCO, samplers and counter in the testbenches. The results are listed below.

| Testbench | Cases | Passed | Failed |
|---|---|---|---|
| `phase_decode_tb` | Every bin against every target, every single-bit bubble, validity of all 256 words, total phase at the wrap and across a counter-edge sweep of 80 cycles at twelve retimer settings, and the later estimate across the same sweep at sampler lags of 0.06 to 0.44 cycle | 138698 | 0 |
| `pi_filter_tb` | Reset, preset load and rounding, hold, step responses, dither, 2000 random errors against a reference model, both saturations and recovery | 2380 | 0 |
| `ikadro_logic_tb` | Reset with no unknown output, register access, masks, refused writes of N and the sticky errors, enables, band, preset load on run, one cycle of latency, invalid words, status and total phase, restart, counts arriving early and late in the cycle, soft reset | 89 | 0 |
| `phase_loop_tb` | Manual phase loop closed around a behavioural DCO at N = 16, started a quarter cycle from the target at nominal and ±25% DCO gain, with the total phase checked every cycle | 2015 | 0 |
| `band_search_tb` | Every N with all bands enabled and with the top band at 100, 80, 63, 40 and 0, on a table of uneven steps with the old band running for the first 0.5 ns of each step | 24 | 0 |
| `loop_select_tb` | Phase loop locked at N = 16, then steps of ±62.5 ps, two steps peak at 4.0, 5.5 and 7.0 MHz (no trip), and frequency steps of 20 MHz and ±60 MHz (trip) | 16 | 0 |
| `auto_tb` | Automatic start-up and lock at N = 16, trimmed D of every N against the DCO, all 72 moves between two N from lock, a 60 MHz step in lock, a BAND write that disables the band in use, calibration with the DCO gain 40% low, run-out with the bands above 3.8 GHz disabled, and a DCO that does not start | 100 | 0 |

In `phase_loop_tb` and `loop_select_tb` the DCO moves 0.006 cycle per reference cycle for each fine-code LSB (1.5 MHz per LSB at 4.0 GHz), with KP = 0x1333 (1.2) and KI = 0x004D (Kp/64). In `phase_loop_tb` every case reached 32 cycles in a row of ±1/2-step errors within 10 cycles of the start, and the phase then stayed within 0.013 to 0.021 cycle (3 to 5 ps) of the threshold. In `loop_select_tb` the unwrapped error peaked at 2.5 steps for the 62.5 ps step and at 1.5 to 2.5 steps for the sinusoids, while the 20 MHz step tripped 15 cycles and the −60 MHz step 7 cycles after it was applied.

In `auto_tb` the DCO spans 0.93 to 6.85 GHz over the 128 bands in equal ratios, with a fine range of 10% of the frequency. Start-up locked 2109 cycles after the enable, the trimmed D of every N lay within 0.7% of the DCO's own step (within 0.2% with the gain 40% low), and the slowest of the 72 moves reached the lock flag 93 cycles after the write of N (N = 8 to 9). The lock flag comes 32 cycles after the last error beyond ±1/2 step. After the BAND write that disables the band in use, the loop locked one band lower 124 cycles after the write.

The unit testbenches also pass when built with Verilator, and the first two pass on the netlists synthesised by Yosys. `make rtl-lint` runs Verilator's lint with all warnings and a Yosys synthesis that fails on any latch.

The reset test `benches/reset.sh` compiles `reset_tb` with Icarus, applies reset and checks every output and every bit of the 16 register reads in reset and after its release, 284 bits in all. It prints `unknown_outputs`, the number of those bits that were ever x or z, as its last line. A register whose reset is removed shows as unknown bits in this count.

The ngspice demo `make cosim-demo` drives the library from a 250 MHz pulse source and a vector file of register writes. It presets the fine code to 150.25, Kp to 2 and Ki to 1/16, and sets run with target 4 against a static sampler word in bin 6, an error of +5 half-steps. The fine code is 150 before and at the load, 135 after 16 steps and 65 after 1 µs, as computed from the filter equations. The deck simulated 1 µs with a 5 ps step in 2.3 to 3.5 s, of which about 1.2 s is the clock and bus sources and bridges without the logic.

## 10 Implementation

The logic is placed and routed on ASAP7 by the kit's stock OpenROAD flow (ORFS) at 250 MHz, from the RTL without the `ikadro_cosim` wrapper. Synthesis maps on the slow library. Floorplan, placement, clock tree, routing and the final report then repair and time at the slow (SS, 0.63 V, 100 °C) and fast (FF, 0.77 V) NLDM libraries together, on parasitics extracted from the routed wires. The SDC is in ps and fF and carries a 5 % early and late derate on cells and wires and 20 ps of clock uncertainty, and the flow repairs setup and hold to a margin of 20 ps. The port budgets are listed below, each counted from the rising edge at the clock port.

| Ports | Input delay, min and max | Output delay, min and max | Reason |
|---|---|---|---|
| `q[7:0]` | 0 and 500 ps | | sampler word, settled 500 ps after the rising edge, taken on the falling edge |
| `count[5:0]`, `half` | 200 and 3500 ps | | counter load 0.2 to 3.5 ns after the edge, taken on the next rising edge |
| `rst`, bus inputs | 0 and 1000 ps | | SoC registers on the same clock |
| `band`, `fine`, enables | | 0 and 2000 ps | codes settle within half a period |
| `bus_rdata`, `err`, `bin`, `run` | | 0 and 1000 ps | taken by SoC registers on the next rising edge |

Each output drives 2 fF (a kit BUFx2 over a 1 fF wire). The sampler and counter inputs are driven by INVx1 and the bus by BUFx2. A read of `bus_rdata` from `bus_addr` has half the period.

The decoder and the PI filter, from the falling-edge register of the sampler word to the fine-code register, have half a period. On RVT cells this path missed by about 800 ps at the slow corner, so the flow maps adders without the platform's ripple-carry map, has ABC target 2 ns, and may use LVT and SLVT cells (Ikadro design failures, sections 6.1 and 6.2). The worst setup path of the routed block is now the decoder's `err` outputs at the slow corner. The results of the `flow` bench at 2ad329d, on four threads, are listed below. The clean-clone CI run at f3e03b5 gave the same figures on one thread.

| Figure | Value |
|---|---|
| Worst setup slack, slow and fast | 64.3 ps and 485.4 ps |
| Worst hold slack, slow and fast | 53.8 ps and 19.2 ps |
| Violations left by the detailed router | 0 |
| Cells, without fill, decap and taps | 13499, of which 1436 flip-flops |
| Cells by threshold | 11183 RVT, 644 LVT, 1672 SLVT |
| Cell area | 1763 µm² |
| Core and die | 4347 µm² and 4628 µm², square |
| Utilisation, cells and taps over the core | 41.1 % |
| Routed wire length | 50.4 mm |
| Power at 250 MHz, slow corner, every data input toggling once in ten cycles | 1124 µW (internal 700, switching 257, leakage 167) |
| Flow time, wall and CPU | 912 s and 2507 s |

`make flow` runs the flow in `build/flow` and draws the routed block into `doc/img/logic_layout.png` with `flow/plot_layout.py`. The `flow` bench runs the same script in its own folder and prints the worst slack over both corners, the router's count, the power as `logic_power_uw` and the size. `make test-flow` runs the short tests of the report reader. The stock flow's `make lvs` was not run, and no DRC deck beyond the router's own check was run on the layout.
