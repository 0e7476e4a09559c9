# Ikadro loop model

## 1 Description

The loop model is an event-driven C++ model of the whole clock generator built around the Verilated logic. The logic is the same RTL that runs in the transistor loop's `d_cosim` instance, built from the RTL source list of the logic's make fragment with `ikadro_logic` as the top. Every analog block is reduced to the few numbers that the loop sees, and these are read from a parameter file that the block benches write at each corner. The model drives the logic through the register bus as SoC firmware would, and is both the executable `build/bin/ikadro_model` and a small library (`model/*.hpp`) for testbenches.

Each reference cycle is one pass over a short list of events in time order: the counter's retimer sample, the rising reference edge, the eight sampler decisions and the falling reference edge. The DCO phase is advanced analytically from one event to the next, so no time step is involved and a run of 10⁵ reference cycles takes well under a second without noise.

## 2 Blocks

### 2.1 Reference

Rising edges of `ref_in` come at t_k = t_0 + k/f_ref, with t_0 = 2 ns as in the transistor deck. An optional sinusoidal phase modulation adds A·sin(2π·f_m·(k − k_0)/f_ref), starting at zero on the cycle k_0 at which it is switched on. The edge reaches the samplers, the counter and the logic `refrx_delay` later. The white reference jitter (`noise_ref`) is drawn once a cycle and moves all eight sampler decisions together.

### 2.2 DCO

The phase φ is kept in cycles, with a whole part that counts rising `p0` crossings and a fraction. The frequency of band b at an effective fine code x is the quadratic F_b(x) through the table's values at fine 0, 128 and 255. The effective code follows the fine code with a first-order lag, x(s) = x_t + U·e^(−s/dac_tau), and a band change leaves a frequency residual B·e^(−s/band_tau) that keeps the frequency continuous. The phase over an interval h is then the closed form

Δφ = (F_b(x_t) + f_off)·h + F_b′(x_t)·U·τ_d·(1 − e^(−h/τ_d)) + c₂·U²·(τ_d/2)·(1 − e^(−2h/τ_d)) + B·τ_b·(1 − e^(−h/τ_b)),

where c₂ is the quadratic coefficient of the band and f_off a forced frequency offset (zero unless a testbench or the `agree` command sets it). A supply tone, set by the `tone` command, adds A·sin(ω(t − t_a)) to the frequency from the time t_a at which it is set, and (2A/ω)·sin(ω(t − t_a) + ωh/2)·sin(ωh/2) to Δφ over the interval from t. Edge times are found by Newton's method on this expression.

While `dco_en` is low the ring is held at φ = `dco_phase0` (0.75, `p0` low and `p4` high), which makes no rising crossing of `p0`. After `dco_en` rises the phase stays held until it can reach its first rising crossing exactly `dco_start` after the enable.

### 2.3 Noise

Noise is added to the phase as f·Δx, where Δx is a time displacement drawn over the same interval. White FM is a Wiener process with variance c·h, which gives L(f) = c·f₀²/f². Flicker FM is the integral of a sum of Ornstein-Uhlenbeck fractional-frequency processes with poles four to a decade from 1 kHz to 1 GHz. Each pole has the variance 2d·ln r (r the pole ratio), so that the sum has S_y(f) = 2d/f and L(f) = d·f₀²/f³ within the band. Each process and its integral are drawn jointly with their exact covariance, so any step length is exact.

The values of c and d are held over frequency, so away from the carrier at which they were measured L(f) scales with the carrier squared. Every `noise_source` group carries its shares of c and d and can be switched on alone. The groups switched on are drawn as one process with the summed variances, from a seed that depends on the set, so a run costs the same whatever the number of groups. Every source starts switched off, and every draw comes from `std::mt19937_64` with a fixed seed.

### 2.4 Samplers

Sampler k decides at the reference edge plus its `sampler` offset (and the reference jitter) and outputs 1 when the DCO phase there lies in [k/8, k/8 + 1/2) modulo 1. These are the legal words of the phase decoder, so a phase in bin b sets bits b−3 to b.

### 2.5 Counter

The counter counts rising `p0` crossings modulo 64 while `cnt_en` is high. The retimer and the half flag run on the ungated clock, so a gated counter still delivers its frozen count after every reference edge while the ring runs. The timing of the count read is listed below, with φ the DCO phase `counter_retime` before the reference edge.

| Quantity | Value |
|---|---|
| First retimer edge k0 | the crossing floor(φ) + 1 |
| count | crossings counted up to and including k0, modulo 64 |
| half | 1 when frac(φ) < 1/2, that is when the edge precedes the falling crossing ahead of k0 plus `counter_retime` |
| Load time | `counter_load` after the rising crossing k0 + 1 |

With these rules the logic's total phase equals floor(8φ_s) modulo 512 plus a constant, φ_s being the DCO phase at the samplers, while the retimer's sampling point lies within a quarter cycle of the samplers' decision.

### 2.6 Logic

The logic is clocked on the rising and falling reference edges. On the rising edge the bus pins and the last count and half loaded before the edge are applied, and band, fine code and enables are taken from the outputs at once. The sampler word is applied before the falling edge. The bus is driven by the `Bus` class: a write sets the pins for one reference cycle, and a read sets the address and returns `bus_rdata` without a clock.

### 2.7 Observed figures

At every rising reference edge the model reports an `EdgeSample`, listed below.

| Field | Contents |
|---|---|
| `time` | reference edge at the samplers (s) |
| `phase` | DCO phase at that edge, in [0, 1) |
| `period` | DCO period there (s) |
| `dco_cycles` | rising `p0` crossings since the previous edge |
| `advance` | DCO cycles since the previous edge, whole and fraction |
| `word` | sampler word |
| `band`, `fine` | codes after the edge |
| `error(target)` | phase error against the lower threshold of bin `target`, positive when the DCO leads, as the lock measurement takes it from the transistor run |

A cycle counts N DCO cycles when its advance lies within half a cycle of N. The count of crossings alone alternates between N − 1 and N + 1 when the locked phase sits on a `p0` crossing, so no check of the model takes it cycle by cycle. DCO rising edges and reference edges can be recorded into vectors for the jitter and transfer measurements.

## 3 Parameter file

The parameter file is plain text with one `key value...` line each and `#` comments. Times are in seconds and frequencies in hertz. A missing, repeated, unknown or garbled key fails the run. The four noise keys may be left out together, for a file that serves noiseless runs only, and `jitter` then fails. A band without its line fails only where a run sets the DCO to it. The keys are listed below.

| Key | Values | Meaning |
|---|---|---|
| `corner` | name | corner of the benches |
| `vdd` | V | supply |
| `f_ref` | Hz | reference frequency |
| `band` | b, f at fine 0, 128 and 255 | one line for each band 0 to 127 in use, rising with the fine code |
| `dac_tau` | s | first-order settling of the DAC |
| `band_tau` | s | settling after a band change |
| `dco_start` | s | `dco_en` rising to the first rising `p0` crossing |
| `dco_phase0` | cycles | held phase, in [0, 1) |
| `refrx_delay` | s | `ref_in` to `ref` |
| `sampler` | k, s | one line for each sampler 0 to 7, decision after the ideal crossing (positive when later) |
| `counter_retime` | s | retimer sampling point after a rising `p0` crossing |
| `counter_load` | s | count and half at the logic after the crossing k0 + 1 |
| `noise_white` | c (s), f₀ | white FM, L(f) = c·f₀²/f² |
| `noise_flicker` | d, f₀ | flicker FM, L(f) = d·f₀²/f³ |
| `noise_source` | name, white share, flicker share | one line for each device group, each kind of share summing to 1 |
| `noise_ref` | s rms | reference receiver and sampler jitter a sample |
| `supply_dc` | % a mV | settled supply pushing of the ring, optional with the two below |
| `supply_fast` | % a mV | pushing just after a supply step, decaying to `supply_dc` |
| `supply_tau` | s | time constant of that decay |

## 4 Commands

### 4.1 Use

The executable is called as `ikadro_model PARAMS COMMAND [options]`. It prints `name = value` lines ending with `cpu_s`, and exits non-zero when a figure cannot be made. The commands are listed below.

| Command | Run | Main figures |
|---|---|---|
| `relock [--csv FILE] [--window 1024] [--noise 0] [--trace FILE]` | Start-up calibration in the automatic mode at N = 16, then all 72 moves between different N from 8 to 16 in one Euler circuit, each from the lock of the move before | `relock_cycles`, `flag_return_cycles` and `phase_settling_cycles`, each the worst move with its `_from` and `_to`, and each move's figures in the csv |
| `bandwidth [--csv FILE]` | At N = 8, 12 and 16, at 0.25, 0.5, 1, 1.5 and 2 TDC steps peak and, from 1 to 2 steps, at sub-code offsets of 0 to 7/8 of a code, a sinusoidal reference phase modulation swept from 0.5 MHz on a logarithmic grid, refined about the peak and bisected ten times on the −3 dB crossing, every frequency from its own lock and without noise, then the lowest two-step modulation above the grid that trips the selector | `bandwidth_mhz` and `peaking_db` over 1 to 2 steps and every offset, `bandwidth_mhz_nN_Astep` and `peaking_db_nN_Astep` for every pair, `selector_trip_mhz_2step` |
| `jitter [--seed 1] [--psd FILE] [--edges 1048576]` | N = 16 locked, DCO edges over about 260 µs, integrated from 10 kHz to 100 MHz, with every source on and with none, then each source's part through the linear loop matched to the two-step bandwidth | `jitter_ps`, `deterministic_ps`, `random_estimate_ps`, `random_ps_<source>`, `share_pct_<source>`, `split_bandwidth_mhz_n16_2step` |
| `agree --band --fine-q88 --target --kp-q12 --ki-q12 --offset-hz --start-ps --edges --csv [--n 16]` | The transistor loop's register writes in the manual mode, with the DCO offset to N·f_ref plus the given offset at the preset's rounded code, and the ring's start phase shifted so that the first judged edge sees the given error | per-edge csv `time_ns,error_ps,dco_cycles` |
| `supply --pushing-pct-per-mv [--step-mv 10] [--window 8192] [--bracket-cycles 2048] [--csv FILE]` | A supply step of either sign from lock at N = 16, then a search each way for the largest step that holds the lock flag | `supply_step_up_*`, `supply_step_down_*`, `supply_hold_up_mv`, `supply_drop_up_mv`, `supply_hold_down_mv`, `supply_drop_down_mv` |
| `supply-hold [--step-mv 10] [--hold-us 80] [--csv FILE]` | A supply step of either sign from lock at N = 16 through the parameter file's supply response | `supply_hold_us`, the fewer microseconds that the lock flag and the phase loop hold after the step, up to the hold time, and `supply_hold_up_*`, `supply_hold_down_*` |
| `drift [--codes 32] [--ramp-us 100] [--hold 8192] [--csv FILE]` | A slow drift that moves the locked code by the given codes either way | `drift_up_*`, `drift_down_*` |
| `tone --pushing-pct-per-mv [--tone-mhz 1,5,20,50] [--limit-ps 5] [--base-ps] [--csv FILE]` | The jitter run with a sinusoidal supply tone, its amplitude searched at each tone frequency | `supply_tone_mv_at_5ps_<f>mhz` |

In the bandwidth names the amplitude A is written with p for the point (`0p25step`, `0p5step`, `1step`, `1p5step` and `2step`), and a sub-code offset of k eighths of a code adds `_offsetk` (`bandwidth_mhz_n12_1step_offset3`). `bandwidth` also prints each pair's peak frequency and the cycles that the loop selector spent in the frequency loop under the stimulus at offset 0, and the csv holds every transfer point with its offset.

The figures of sections 4.2 and 4.4 come from `ikadro_model` at e20442f on the parameter files of the `model` bench's runs at 174680d, at tt, ss and ff. Those of section 4.3 come from the `model` bench at 6bf751b, run by `signoff sim` at tt, ss and ff, apart from its table of gains. All are model figures on schematic block parameters. The relock run took 0.1 s of CPU at each corner and the jitter run 7.0 s at tt. The bandwidth run took 23.8, 23.3 and 24.4 s at tt, ss and ff (`bandwidth_cpu_s`), of which the trip search took 11.1, 10.6 and 11.7 s (`selector_trip_cpu_s`).

### 4.2 Relock

A move is relocked at the first reference cycle, counted from the N write, from which for 64 cycles the lock flag is set, the phase loop runs, the DCO advances N cycles in every reference cycle and its phase stays within one TDC step of the locked point. The locked point is the circular mean of the phase over the last 64 cycles of the move's window. The lock flag's return is the first cycle from which the flag stays set to the end of the window. The phase settling is the first cycle from which the other conditions hold for 64 cycles, the flag aside. A move whose flag falls again, or whose DCO slips a cycle, after its relock fails the run. The logic bench takes the same measurement from `measure_relock` in `relock.hpp`, and its relock cases fail a move that is counted as relocked before the phase loop's first cycle. On the logic bench's own DCO tables at e20442f these cases pass, with a worst relock of 75, 73 and 109 cycles at tt, ss and ff, while the phase alone came within a step before the hand-over in 71, 72 and 72 of the 72 moves.

After a move the frequency loop runs first, the phase loop takes over at cycle 41 at the earliest, and the lock flag follows 32 cycles later. The stored code of every N is close enough that the phase hardly drifts while the frequency loop runs, so a figure from the phase alone would count most moves as relocked at cycle 4, before the phase loop runs. The relock figures are listed below.

| Figure | tt | ss | ff |
|---|---|---|---|
| Relock, worst move | 109 cycles (8 to 10) | 145 cycles (8 to 11) | 109 cycles (8 to 13) |
| Lock flag's return, worst move | 109 cycles (8 to 10) | 145 cycles (8 to 11) | 109 cycles (8 to 13) |
| Phase settling, worst move | 77 cycles (8 to 10) | 113 cycles (8 to 11) | 77 cycles (8 to 13) |
| Moves relocked within 75 cycles | 71 of 72 | 71 of 72 | 71 of 72 |

The worst move of each corner needs more windows of the frequency loop, and its phase loop takes over at cycle 77, 113 and 77. In the other moves it takes over at cycle 41.

### 4.3 Bandwidth and peaking

In lock the detector is a mid-rise quantizer of the phase error with thresholds one TDC step apart, so its gain depends on the size of the error, and the bandwidth on the stimulus. From one to two steps peak the detector uses more than two of its levels, the gain trim sets the bandwidth and the phase loop holds. Where the limit cycle sits against the thresholds also depends on where the locked frequency falls between two fine codes, which a supply change of 0.02 to 0.13 mV moves by an eighth to seven eighths of a code at the pushing of section 4.7. The bandwidth and peaking rows therefore take the worst of 1, 1.5 and 2 steps, of N = 8, 12 and 16 and of sub-code offsets of 0 and 1/8 to 7/8 of a code. Offset 0 is the lock point of calibration. For an offset of k/8 the mean fine code is taken over 512 cycles after lock, and the DCO's frequency is then offset by k/8 of the band curve's gain at that code, with the gain itself unchanged, as the `supply` command applies a supply step. The loop locks again (lock flag and N DCO cycles in every cycle for 64 cycles) before the sweep.

The bandwidth with the least margin to 4 and 10 MHz is printed as `bandwidth_mhz`, with `bandwidth_n`, `bandwidth_steps` and `bandwidth_offset_eighths`, and the largest peaking as `peaking_db`, with `peaking_n`, `peaking_steps` and `peaking_offset_eighths`. The least and largest bandwidths of the same range are printed as `bandwidth_low_mhz` and `bandwidth_high_mhz`, each with its N, steps and offset. Each offset's least and largest bandwidth and largest peaking are printed as `bandwidth_low_mhz_offsetk`, `bandwidth_high_mhz_offsetk` and `peaking_db_offsetk`.

Every frequency of a sweep starts from its own start-up, lock and offset, 512 cycles before its modulation starts. The modulation starts at zero, runs 512 cycles, and is fitted over the next 1024 cycles or four of its periods, whichever is longer. No frequency inherits the state of the one before it, so a trip of the selector at one frequency cannot move the next. A selector trip under any of the row's stimuli fails the run.

Below one step the loop is a bang-bang loop. There the limit cycle sets the detector's gain, and the bandwidth follows the loop's latency rather than the trimmed gains, so the quarter- and half-step figures are printed at offset 0 but kept out of the rows. Their grid reaches 60 MHz. The grid reaches 30 MHz at one and one and a half steps, and 20 MHz at two steps, because two steps trip the selector from about 26 MHz up. At 20 MHz, twice the row's upper limit, the grid still holds every −3 dB crossing and peak of the row.

The rows at each corner, with the N, amplitude and offset that set them, are listed below.

| Figure | tt | ss | ff |
|---|---|---|---|
| Bandwidth, least (`bandwidth_mhz`) | 4.30 MHz (N = 12, 1 step, 3/8) | 4.53 MHz (N = 16, 1 step, 6/8) | 4.42 MHz (N = 12, 1 step, 5/8) |
| Bandwidth, largest | 9.13 MHz (N = 16, 1 step, 3/8) | 9.32 MHz (N = 16, 1 step, 1/8) | 8.91 MHz (N = 12, 1 step, 1/8) |
| Peaking, largest (`peaking_db`) | 0.55 dB (N = 16, 1 step, 3/8) | 0.49 dB (N = 16, 1 step, 2/8) | 0.52 dB (N = 16, 1 step, 5/8) |
| Same figures at offset 0 alone | 4.69 to 7.76 MHz, 0.29 dB | 5.03 to 8.66 MHz, 0.37 dB | 4.87 to 8.32 MHz, 0.41 dB |
| Rows of the bench's run at 9de5470, one offset, each grid run in order | 4.70 to 7.78 MHz, 0.26 dB | 5.10 to 8.71 MHz, 0.34 dB | 4.86 to 8.19 MHz, 0.43 dB |
| Lowest two-step trip (`selector_trip_mhz_2step`) | 26.9 MHz (N = 8, 2/8) | 25.9 MHz (N = 16, 5/8) | 26.9 MHz (N = 8, 1/8) |

Every row is met at every offset and corner. The sub-code offset widens the range of the bandwidth by 0.39 to 0.50 MHz at its low end and by 0.59 to 1.37 MHz at its high end, and every extreme is set at one step, where the transfer stays within about 0.6 dB of −3 dB from about 5 to 8 MHz. The least margin is 0.30 MHz, to 4 MHz at tt. The least and largest bandwidth and the largest peaking of each offset are listed below.

| Offset | tt | ss | ff |
|---|---|---|---|
| 0 | 4.69 to 7.76 MHz, 0.29 dB | 5.03 to 8.66 MHz, 0.37 dB | 4.87 to 8.32 MHz, 0.41 dB |
| 1/8 | 4.76 to 7.77 MHz, 0.29 dB | 5.03 to 9.32 MHz, 0.45 dB | 4.68 to 8.91 MHz, 0.44 dB |
| 2/8 | 4.52 to 8.54 MHz, 0.47 dB | 4.98 to 9.20 MHz, 0.49 dB | 4.51 to 8.06 MHz, 0.40 dB |
| 3/8 | 4.30 to 9.13 MHz, 0.55 dB | 4.93 to 9.07 MHz, 0.35 dB | 4.56 to 8.10 MHz, 0.28 dB |
| 4/8 | 4.76 to 8.63 MHz, 0.41 dB | 5.00 to 8.19 MHz, 0.29 dB | 4.57 to 8.03 MHz, 0.45 dB |
| 5/8 | 4.72 to 7.91 MHz, 0.33 dB | 4.57 to 8.24 MHz, 0.26 dB | 4.42 to 8.90 MHz, 0.52 dB |
| 6/8 | 4.68 to 7.84 MHz, 0.27 dB | 4.53 to 8.14 MHz, 0.27 dB | 4.74 to 7.94 MHz, 0.42 dB |
| 7/8 | 4.66 to 7.76 MHz, 0.28 dB | 4.87 to 8.16 MHz, 0.31 dB | 6.03 to 7.87 MHz, 0.34 dB |

The bandwidth and peaking at each amplitude and N at offset 0 are listed below.

| Peak amplitude | N | tt | ss | ff |
|---|---|---|---|---|
| 0.25 step | 8 | 16.80 MHz, 1.14 dB | 18.73 MHz, 0.81 dB | 20.19 MHz, 1.59 dB |
| 0.25 step | 12 | 19.29 MHz, 0.91 dB | 17.19 MHz, 0.82 dB | 22.32 MHz, 1.05 dB |
| 0.25 step | 16 | 18.82 MHz, 0.95 dB | 21.62 MHz, 1.64 dB | 18.77 MHz, 0.83 dB |
| 0.5 step | 8 | 8.94 MHz, 0.52 dB | 9.49 MHz, 0.30 dB | 10.21 MHz, 0.48 dB |
| 0.5 step | 12 | 9.79 MHz, 0.34 dB | 8.71 MHz, 0.47 dB | 11.24 MHz, 0.68 dB |
| 0.5 step | 16 | 9.41 MHz, 0.41 dB | 10.49 MHz, 0.65 dB | 9.53 MHz, 0.41 dB |
| 1 step | 8 | 4.76 MHz, 0.29 dB | 5.03 MHz, 0.28 dB | 6.46 MHz, 0.24 dB |
| 1 step | 12 | 5.02 MHz, 0.21 dB | 6.29 MHz, 0.25 dB | 8.32 MHz, 0.41 dB |
| 1 step | 16 | 4.69 MHz, 0.15 dB | 8.66 MHz, 0.37 dB | 4.87 MHz, 0.14 dB |
| 1.5 steps | 8 | 7.76 MHz, 0.22 dB | 8.10 MHz, 0.27 dB | 7.86 MHz, 0.28 dB |
| 1.5 steps | 12 | 7.57 MHz, 0.25 dB | 7.81 MHz, 0.21 dB | 7.84 MHz, 0.30 dB |
| 1.5 steps | 16 | 7.50 MHz, 0.12 dB | 7.85 MHz, 0.21 dB | 7.97 MHz, 0.13 dB |
| 2 steps | 8 | 6.93 MHz, 0.24 dB | 6.67 MHz, 0.26 dB | 6.57 MHz, 0.23 dB |
| 2 steps | 12 | 7.41 MHz, 0.23 dB | 7.60 MHz, 0.25 dB | 6.58 MHz, 0.24 dB |
| 2 steps | 16 | 6.31 MHz, 0.17 dB | 6.43 MHz, 0.22 dB | 6.73 MHz, 0.16 dB |

At one step the crossing lies either near 5 MHz or near 7 to 9 MHz, depending on where the limit cycle sits against the thresholds. At ss the one-step figure at N = 12 therefore lies 1.2 MHz above that of the bench's run at 9de5470 (6.29 against 5.13 MHz), which ran every frequency of a pair on one chip in turn.

A selector trip is a return from the phase loop to the frequency loop. The `model` bench at 9de5470 ran every frequency of a pair on one chip in turn, up to 30 MHz at two steps. In its `supply` command the two-step stimulus tripped the selector at 30 MHz at most sub-code offsets, and at several of them again near 0.97 or 1.29 MHz. Those were the first points of the refinement about the peak, which came right after the 30 MHz point. Repeated in the same order on the same parameter files (N = 12 at 3/8 at tt, N = 12 at 5/8 at ss and N = 16 at 4/8 at ff), each of these points began with the lock flag low and the frequency loop running, or with the phase loop handed over a few cycles before, and left the phase loop within its first 25 cycles. From a clean lock the same modulation at 0.97, 1.0 and 1.29 MHz did not trip the selector at these N and offsets, and no two-step point from 0.5 to 15 MHz tripped it at any N, offset or corner (below). The trips near 1 MHz were therefore an artefact of the order of the runs, which the clean lock of every frequency removes. The trips near 30 MHz are real.

Each row amplitude was then run from a clean lock at every N, offset and corner, with the modulation started on each of eight consecutive reference cycles (about one limit cycle) and held for the same cycles as a point of the sweep. They were made with the model library of 6bf751b in a testbench kept outside the repository, on the parameter files of the bench's run at 9de5470, which the run at 6bf751b reproduced exactly. The lowest modulation frequencies that trip the selector are listed below.

| Peak amplitude | Frequencies run | tt | ss | ff |
|---|---|---|---|---|
| 1 step | 0.5 to 60 MHz, 49 points | no trip | no trip | no trip |
| 1.5 steps | 0.5 to 60 MHz, 49 points, and 40 to 60 MHz, 41 points | 49.0 MHz | 49.0 MHz | 49.0 MHz |
| 2 steps | 0.5 to 15 MHz, 25 points, and 15 to 35 MHz, 41 points | 27.1 MHz | 26.0 MHz | 26.0 MHz |

At one and a half steps the trips lie within 49.0 to 51.5 MHz, about a fifth of the reference frequency, and at tt also at 54.8 and 55.9 MHz at N = 16. At one step the selector held at every point, and at tt with a single start cycle up to 124 MHz. At two steps no point below 26 MHz tripped, and every point from 30.8 to 35 MHz did. The `bandwidth` command searches the two-step trip in every run: from a clean lock at each N and offset it walks up from the grid's top in steps of 2 %, with the modulation started on each of eight consecutive cycles, and prints the least frequency that trips as `selector_trip_mhz_2step`, with its N and offset. These figures are the loop's tolerance of reference phase modulation in the model. At every corner it stays in the phase loop under two TDC steps peak (125 ps at 2.0 GHz, 62.5 ps at 4.0 GHz) up to 25.4 MHz, the walk's last point below the least trip of 25.9 MHz, under one and a half steps at every point run up to 48.5 MHz, and under one step at every point run up to 60 MHz.

The automatic mode's gain of 0.13 DCO cycle of correction a cycle of error (Ikadro logic, section 5.2) was chosen for even margins to 4 and 10 MHz with `ikadro_model` at e20442f, at offset 0 alone and with every frequency of a pair run in turn on one chip. The least and largest bandwidths over one to two steps at each gain tried, from that command with only the gain constant changed, are listed below.

| Gain | tt | ss | ff |
|---|---|---|---|
| 0.115 | 4.13 to 7.09 MHz | 4.20 to 6.94 MHz | 4.30 to 7.01 MHz |
| 0.125 | 4.47 to 7.56 MHz | 4.66 to 7.70 MHz | 4.90 to 8.48 MHz |
| 0.13 | 4.71 to 7.82 MHz | 4.88 to 7.96 MHz | 5.00 to 8.34 MHz |
| 0.135 | 4.76 to 8.17 MHz | 5.03 to 8.35 MHz | 5.20 to 8.58 MHz |
| 0.14 | 4.76 to 8.99 MHz | 5.16 to 8.58 MHz | 5.43 to 8.62 MHz |
| 0.145 | 4.78 to 9.50 MHz | 5.36 to 9.19 MHz | 5.28 to 9.01 MHz |

The least bandwidth at tt hardly rises above 0.13, while the largest keeps rising.

### 4.4 Jitter

The jitter row's figure is `jitter_ps`, the integrated jitter from 10 kHz to 100 MHz of the run with every device noise group and the reference jitter on, limit cycle included. The noiseless run has no random jitter, so its figure is printed as `deterministic_ps`, the limit cycle and fine-code quantization alone. Noise dithers the limit cycle, so the run with noise can lie below the noiseless one, and the two do not add in quadrature.

The bang-bang loop mixes its limit cycle with the noise, so a source's part cannot be read from a run with that source alone. Each source's part is instead its spectrum integrated through the linear loop (Kp + Ki/(1 − z⁻¹))·z⁻²/(1 − z⁻¹) with Ki = Kp/64, whose gain is set so that its −3 dB point is the model's own bandwidth at N = 16 under the two-step stimulus. The command measures that bandwidth with the same run as `bandwidth` and prints it as `split_bandwidth_mhz_n16_2step`, with the matched gain as `split_loop_gain`. The DCO's groups pass through 1 − H and the reference jitter through H. These parts are estimates from the noise bench's sensitivities, printed as `random_ps_<source>` with their shares and with their root sum of squares as `random_estimate_ps`. In lock the detector's small-signal gain lies well above its gain under the two-step stimulus (see the quarter-step bandwidths of section 4.3), so the DCO's parts through the two-step loop are larger than those of the locked loop.

The jitter figures at tt are listed below.

| Figure | tt |
|---|---|
| Integrated jitter of the run with noise (`jitter_ps`) | 2.19 ps |
| Noiseless run (`deterministic_ps`) | 2.21 ps |
| Random part, root sum of squares of the split | 0.76 ps |
| Two-step bandwidth at N = 16 of the split's loop | 6.58 MHz |
| Split of the random part | stage PMOS 32.1 %, cross-coupled pairs 30.5 %, stage NMOS 27.9 %, header 4.2 %, DAC 2.6 %, reference 2.6 %, bank and other under 0.1 % |

### 4.5 Agreement

The `agree` command starts the ring twice. The first run finds the error at the first judged edge with the ring started at `dco_phase0`, and the second shifts the start phase by the difference. Both runs are open loop up to that edge, so the start error is set exactly.

### 4.6 Manual mode

`--mode manual` on `bandwidth` and `jitter` replaces the automatic mode's calibration with the manual phase loop, started from the band whose fine code for N·f_ref lies nearest mid-scale, with Kp for 0.13 DCO cycle a cycle from the table's gain there and Ki = Kp/64, as in the automatic mode. It serves bring-up only.

### 4.7 Supply step and drift

The ring's header has its gate at ground, so the ring runs on the supply less the header's drop and its frequency follows the supply. The `model` bench measures this pushing on the ring's short deck at the table's 4.0 GHz code (`pushing_band` and `pushing_fine`, the rounded `fine_4g`). The supply is held at vdd − 10 mV for two reference cycles and stepped to vdd + 10 mV for a third, and each level is measured over the window that ends at the next code-change instant, so each window holds one sampler decision. The pushing is the difference over 20 mV as a share of the mean frequency (`pushing_pct_per_mv`). The ring slows at each rising reference edge, so the step's window is split in halves and compared with the same split of the window before it (`pushing_settle_drift_pct`, under 0.005 % at every corner).

Both cases start from calibration and lock at N = 16 in the automatic mode, without noise, and reach the ring through the DCO's frequency offset. The receiver, samplers and counter see no supply change. The cases are listed below.

| Case | Stimulus | Figures |
|---|---|---|
| Supply step | An offset step of the pushing times ±10 mV at 4.0 GHz, half a reference cycle before cycle 0, held for 8192 cycles | lock held or dropped, relock from the step (`measure_relock`, as in the relock row), lock flag's return, band and mean fine code over 512 cycles before the step and at the end, the sticky error flags |
| Drift | An offset ramp over 100 µs (25,000 reference cycles) to F_b(x) − F_b(x ± 32), with x the mean locked code and F_b the band's curve through the measured fine 0, 128 and 255, then held for 8192 cycles | as above, with relock counted from the first drop, and the DCO gain on the curve before and after |

The ramp moves the code by 0.0013 code a reference cycle, against about 0.02 code a cycle that the integral path moves at the smallest error, so the phase loop follows it. The bandwidth and peaking at the new point are the row's measurement at the case's own point (one, one and a half and two TDC steps peak, the worst of them, without the sub-code offsets), each frequency from its own lock with the case applied before it. The drift is taken at N = 8, 12 and 16, each N moving its own locked code by 32. The supply step is taken at N = 16 alone, because the pushing is measured at 4.0 GHz only, and two more ring runs at 2.0 and 3.0 GHz would add about 70 s of CPU to each corner.

The figures of the cases are listed below. They come from the `model` bench at 6bf751b, run by `signoff sim` at tt, ss and ff, and are model figures on schematic block parameters. The block parameters, and every figure of the table other than bandwidth and peaking, are those of the bench's run at 9de5470. The supply step's offset is 105.7, 109.4 and 94.8 MHz, and the drift ramps to 47.2 and −39.1 MHz at tt, 45.2 and −38.0 MHz at ss and 50.7 and −41.7 MHz at ff. No case tripped the selector on the grids of section 4.3. The run at 9de5470, whose sweeps ran every frequency of a pair on one chip in turn up to 30 MHz, reported two-step trips at 30 MHz after +10 mV and after −32 codes at every corner, and near 1 MHz in four of these six cases. The trips near 1 MHz were an artefact of that order (section 4.3).

| Figure | tt | ss | ff |
|---|---|---|---|
| Pushing at 4.0 GHz | 0.264 %/mV (10.55 MHz, 7.8 codes) | 0.274 %/mV (10.93 MHz, 8.4 codes) | 0.237 %/mV (9.47 MHz, 6.6 codes) |
| Lock point at N = 16 | band 111, fine 152.4 | band 125, fine 146.2 | band 80, fine 146.6 |
| +10 mV step: lock | dropped (loss of lock) | dropped (loss of lock) | dropped (loss of lock) |
| +10 mV step: relock | 143 cycles | 184 cycles | 138 cycles |
| +10 mV step: code after | band 111, fine 86.6 | band 125, fine 75.5 | band 80, fine 90.6 |
| +10 mV step: bandwidth, peaking at N = 16 | 11.14 to 13.30 MHz, 0.22 dB | 6.15 to 10.44 MHz, 0.16 dB | 11.12 to 12.78 MHz, 0.17 dB |
| −10 mV step: lock | dropped (loss of lock) | dropped (loss of lock) | dropped (loss of lock) |
| −10 mV step: relock | 254 cycles | 274 cycles | 270 cycles |
| −10 mV step: code after | band 112, fine 114.7 | band 126, fine 101.3 | band 81, fine 144.4 |
| −10 mV step: bandwidth, peaking at N = 16 | 10.37 to 12.59 MHz, 0.27 dB | 9.78 to 12.34 MHz, 0.28 dB | 5.11 to 8.12 MHz, 0.15 dB |
| Drift +32 codes: lock, code reached | held, fine 184.4 | held, fine 178.2 | held, fine 178.6 |
| Drift +32 codes: DCO gain before and after | 1.35 and 1.10 MHz a code | 1.30 and 1.08 MHz a code | 1.44 and 1.16 MHz a code |
| Drift +32 codes: bandwidth, peaking at N = 8, 12 and 16 | 3.81 to 6.33 MHz, 0.31 dB | 4.04 to 6.71 MHz, 0.26 dB | 3.85 to 6.64 MHz, 0.38 dB |
| Drift −32 codes: lock, code reached | held, fine 120.4 | held, fine 114.2 | held, fine 114.6 |
| Drift −32 codes: DCO gain after | 1.60 MHz a code | 1.52 MHz a code | 1.73 MHz a code |
| Drift −32 codes: bandwidth, peaking at N = 8, 12 and 16 | 5.96 to 9.43 MHz, 0.28 dB | 8.65 to 11.28 MHz, 0.34 dB | 9.01 to 11.33 MHz, 0.48 dB |

The rows that a case misses, and the causes, are these.

- A supply step of 10 mV moves the DCO by 95 to 109 MHz, about eight times the proportional path's reach of 12.6 MHz, so the lock flag falls within 7 to 17 cycles and the loss-of-lock flag is set at every corner. The loop relocks through the frequency loop. After −10 mV the code would pass 223, so the frequency loop steps the band up and measures the step before the hand-over, and the relock takes 254, 274 and 270 cycles, beyond the relock row's 200.
- After a supply step the bandwidth reaches 10.4 to 13.3 MHz at tt, above the row's 10 MHz, and up to 12.3 and 12.8 MHz at ss and ff. The gains trimmed at calibration stay, while the DCO gain at the new code is 27 to 39 % higher (1.87 against 1.35 MHz a code after +10 mV at tt), since the fine DAC's gain halves across its range. The logic trims the gain only at calibration, and a relock after a loss of lock keeps the stored gains. Only −10 mV at ff holds the row (5.11 to 8.12 MHz), because its band step brings the code back to 144, where the gain is within 4 % of the trimmed one. These figures move with the sub-code offset as well. Run with `ikadro_model` at 6bf751b on the same files with the pushing rounded to four digits (an offset 10 to 20 kHz away), +10 mV at tt gave 11.09 to 12.18 MHz in place of 11.14 to 13.30 MHz, while every least bandwidth beyond 10 MHz stayed beyond it.
- A drift that raises the code by 32 lowers the DCO gain by 17 to 20 %, and the least bandwidth falls to 3.81 MHz at tt and 3.85 MHz at ff, below the row's 4 MHz. A drift that lowers the code by 32 raises the gain by as much, and the bandwidth reaches 11.3 MHz at ss and ff, above 10 MHz. Lock holds in every drift, so nothing in the logic trims again. A drift on to the rail is met by the selector at code 255, which drops lock and steps the band: in the `drift` command with 120 codes on the ss parameter file of the same run, lock dropped at cycle 23479 and relocked at band 126 in 187 cycles.

Peaking stays at or under 0.48 dB in every case. At ss the model's lock point at N = 16 lies at fine 146, so a drift of 32 codes ends at 178, 77 codes from the rail. The fine margin of about 40 codes on the measured curve belongs to the least favourable frequency of a band's overlap, which this lock point does not meet.

### 4.8 Supply tone

The `tone` command repeats the jitter row's run (every noise source and the reference jitter on, seed 1, 2^20 DCO edges at N = 16, 10 kHz to 100 MHz) with a sinusoidal supply tone of amplitude A at f_m, seen as the DCO's frequency modulation of the pushing times A at 4.0 GHz. The DCO adds the tone's phase in closed form, so no time step is involved. For each f_m the amplitude is searched until the integrated jitter lies within 2 % of the jitter row's 5 ps limit, starting from the linear loop of the jitter split and scaling the tone's part as if it added in quadrature to the jitter without a tone, or interpolating between a run below and a run above. Every run is listed in the run folder's `supply_tone.csv`.

The amplitudes that take the jitter to 5 ps at tt are listed below. They come from the `model` bench at 9de5470 at tt, with the pushing of that run (0.264 %/mV), and are model figures on schematic block parameters.

| Tone | Amplitude at 5 ps | Runs | Peak frequency deviation |
|---|---|---|---|
| 1 MHz | 0.232 mV | 5 | 2.45 MHz |
| 5 MHz | 0.222 mV | 3 | 2.34 MHz |
| 20 MHz | 0.197 mV | 2 | 2.08 MHz |
| 50 MHz | 0.612 mV | 2 | 6.46 MHz |

At 20 and 50 MHz the response is linear: the tone's part in quadrature grows with the amplitude to within 3 % over the runs of the search. At 1 and 5 MHz the jitter rises steeply once the tone's frequency deviation nears 2.4 MHz peak (at 1 MHz, 4.09 ps at 0.221 mV and 16.8 ps at 0.277 mV), so these amplitudes come from the runs and not from scaling. The receiver's delay and the samplers' thresholds also move with the supply, and the model leaves them out.

In the bench's run at 6bf751b the pushing run took 38, 36 and 44 s of CPU at tt, ss and ff (`pushing_cpu_s`), the `supply` and `drift` commands 13 to 15 s together at each corner, most of it in the drift's ramp before every frequency of its sweeps, and the `tone` command 47 s at tt, so the bench's additions come to 99, 49 and 58 s.

### 4.9 Supply step held in lock

The `supply` command also finds, for a step up and a step down, the largest supply step that holds the lock flag and the smallest that drops it, to 0.25 mV. A step holds when the lock flag stays set in every one of the 2048 reference cycles after it. Each run starts from its own start-up and lock at N = 16, clears the sticky errors and runs 512 cycles before the step, as the step case does, so the runs differ in the step alone. The 2048 cycles span eight windows of the harmonic check (Ikadro logic, section 5.6) and more than ten times the loop's response to a step that it holds. At tt a step of 1.5 mV either way moves the fine code by 11 to 12 codes, and the code's 32-cycle mean is within half a code of its final value by cycle 180, while every step that drops the flag does so within 84 cycles.

The search runs on a grid of 0.25 mV. A run without a step must hold. The step doubles from 1 mV until one drops (64 mV at most) and is then bisected to one grid step. Every grid step from zero to twice the dropped step is run as well, and the count of changes between holding and dropping over all runs is printed. A count other than one adds a note that lists the steps held above the smallest step dropped. The dropped step is run once more for its first fall of the flag and its relock, counted from the step (`measure_relock`, as in the relock row). The search is `bracket_step` in `supply.hpp`, and a search that cannot bracket (the flag falls without a step, or no step up to 64 mV drops it) fails the command. The printed figures are listed below.

| Figure | Meaning |
|---|---|
| `supply_hold_up_mv`, `supply_hold_down_mv` | Largest step held, mV |
| `supply_drop_up_mv`, `supply_drop_down_mv` | Smallest step dropped, one grid step above |
| `supply_drop_<way>_first_drop_cycle` | First cycle without the lock flag at the dropped step |
| `supply_drop_<way>_relock_cycles` | Relock from the dropped step |
| `supply_bracket_<way>_trials` | Runs of the search, the check included |
| `supply_bracket_<way>_crossings` | Changes between holding and dropping over those runs |
| `supply_bracket_cpu_s` | CPU time of both searches |

The results at each corner are listed below. They come from the `model` bench at b4ba2e3, run by `signoff sim` at tt, ss and ff, and are model figures on schematic block parameters. The supply tone comes from the same run at tt, the one corner at which the jitter row is measured (section 4.8).

| Figure | tt | ss | ff |
|---|---|---|---|
| Pushing at 4.0 GHz | 0.264 %/mV (10.55 MHz) | 0.274 %/mV (10.93 MHz) | 0.237 %/mV (9.47 MHz) |
| Step up: held, dropped | 1.75 mV, 2.00 mV | 1.50 mV, 1.75 mV | 1.75 mV, 2.00 mV |
| Step up held, as a frequency step | 18.5 MHz | 16.4 MHz | 16.6 MHz |
| Step up dropped: flag falls, relock | cycle 16, 107 cycles | cycle 24, 115 cycles | cycle 20, 111 cycles |
| Step down: held, dropped | 1.50 mV, 1.75 mV | 1.50 mV, 1.75 mV | 1.75 mV, 2.00 mV |
| Step down held, as a frequency step | 15.8 MHz | 16.4 MHz | 16.6 MHz |
| Step down dropped: flag falls, relock | cycle 20, 111 cycles | cycle 18, 109 cycles | cycle 20, 147 cycles |
| Crossings (runs up, down) | 1 (17, 15) | 1 (15, 15) | 1 (17, 17) |
| Supply tone at the 5 ps jitter limit, 1 to 50 MHz | 0.201 to 0.616 mV | not run | not run |
| CPU of both searches | 0.13 s | 0.19 s | 0.14 s |

The held step is a limit of this DCO. The ring runs on the supply less the header's drop and pushes 9.5 to 10.9 MHz a millivolt at 4.0 GHz, while the proportional path corrects about 12.6 MHz. A step of 1.5 to 1.75 mV is held because the integral path takes up the rest before the unwrapped error passes four steps, and a step of 1.75 to 2 mV (18.5 to 21.1 MHz) drops the lock flag, sets the loss-of-lock error and relocks through the frequency loop in 107 to 147 cycles, within the relock row's 200. A supply change slower than the loop's response is followed, as the drift case of section 4.7 shows. The supply tone that the jitter row allows at tt (0.20 to 0.23 mV from 1 to 20 MHz) lies well below the held step, and every run of that search held the lock flag, up to 0.28 mV at 1 MHz (15.6 ps). A supply that meets the jitter row therefore holds lock through its ripple, and the jitter row, not lock, sets its limit. The receiver's delay and the samplers' thresholds, which also move with the supply, are left out of the model.

The bracket did not change with the length of the runs. Run with `ikadro_model` at b4ba2e3 on the same parameter files with the pushing as printed, 8192 cycles in place of 2048 gave the same bracket at every corner, and so did 32768 cycles at tt and ss. A scan of every 0.25 mV step from 0.25 to 15 mV either way over 8192 cycles, made once with the library at the same commit on those files, changed from holding to dropping once at each corner, with the flag's first fall at cycle 84 at the latest.

### 4.10 Regulated DCO

With `DCO_DECK=regulated` the same script, as the `model_reg` bench, measures the ring on its regulator (Ikadro architecture, section 7.1), and the project's `model_reg` rows hold it to the limits of the specification's loop rows. Every deck enables the ring 128 ns after `pll_en`, as the sequencer waits, and starts it at band 0, since a start at the top band pulls the regulated node down by 150 mV. Both table runs hold band 0 at mid-scale up to the enable, so that pre-roll runs once, to 125 ns, a quarter reference cycle before a rising edge, and writes every node voltage there. Each table run then starts at 125 ns from an operating point with every node held at those voltages, its sources moved back by 125 ns. On the fine run at ss this gave the same frequencies within 3 ppm, the same DAC settling within 0.1 ps and the same currents and regulated node within 1 µV as the run from the supply ramp, in 317 s of CPU against 740 s. The noise runs at tt go beside the supply runs. The fine code moves the ring only through the regulated node, so the bench gives the ring's gain on that node beside the table. Two runs at the 4.0 GHz code, from 10 mV below and above the supply, each step to the supply 12 ns after the enable. They give the DC pushing with the reference settled, the pushing in the half cycle after the step, and the step's settling, whose area and first moment give the initial pushing and the time constant of a single exponential. The parameter file takes the DC chord and the mean initial pushing and time constant of both steps (`supply_dc`, `supply_fast`, `supply_tau`).

At tt the regulator's output noise comes from `.noise` on the reference, the regulator and the ring's average load at the 4.0 GHz code. It is fitted with white and flicker terms from 10 kHz to 100 MHz and referred through the ring's gain on the node to the model's FM noise, as a source named `regulator` beside the ring's own groups. The fit's largest miss is given with it, and the spectrum and fit are written to `regulator_noise.csv`.

The `supply-hold` command steps the supply by 10 mV either way from lock at N = 16 through that response and counts the microseconds that the lock flag and the phase loop hold, up to 80 µs. The project row `supply_step_hold` takes the fewer of the two, with a minimum of 80 µs.

The figures are listed below. They come from the bench, then named `model`, at 6e1e62e, run by `signoff sim` at tt and ss, on the first reference, and are model figures on schematic block parameters. The figures on the rebuilt reference and regulator (54f4c91) are in Ikadro design failures, section 7.16.

| Figure | tt | ss |
|---|---|---|
| Relock, worst move | 109 cycles (8 to 10) | 73 cycles (16 to 8) |
| Bandwidth, least and greatest over one to two steps and every sub-code offset | 4.438 MHz (N = 12, one step, 1/8 code), 9.426 MHz (N = 16, one step, 6/8 code) | 4.373 MHz (N = 16, one step, 5/8 code), 10.205 MHz (N = 16, one step, 2/8 code) |
| Peaking, worst | 0.916 dB (N = 16, one step, 5/8 code) | 0.662 dB (N = 16, one step, 1/8 code) |
| Integrated jitter, noisy run and noiseless run | 4.107 ps, 2.358 ps | not run |
| Fine range, DCO gain at the 4.0 GHz code | 14.43 %, 2.075 MHz a code | 12.94 %, 1.904 MHz a code |
| Ring gain on the regulated node | 0.459 % a mV | 0.376 % a mV |
| DC pushing, up and down | 0.0228, 0.0311 % a mV | 0.0275, 0.0711 % a mV |
| Initial pushing after the step, up and down | 0.466, 0.456 % a mV | 0.412, 0.410 % a mV |
| Settling time constant, up and down | 3.66, 3.73 ns | 6.03, 5.68 ns |
| Largest step held for 80 µs, on a 1 mV grid | 7 mV either way | 5 mV either way |
| 10 mV step: lock flag falls, relock | cycle 7, 134 cycles | cycle 7, 98 cycles |
| Regulator's output noise at 1 MHz | 15.6 nV/√Hz | not run |
| Bench CPU | 3283 s | 2874 s |

At ff (the same bench at 6e1e62e, run by `signoff sim`) the relock takes 145 cycles (8 to 13), the bandwidth spans 4.476 to 10.343 MHz (N = 16, one step, 4/8 code), the peaking is 0.722 dB, the DC pushing is 0.123 and 0.153 % a millivolt up and down, the initial pushing 0.766 and 0.499 % a millivolt with time constants of 1.42 and 2.64 ns, a step of 3 mV holds and one of 4 mV drops the lock flag, and the bench took 3572 s of CPU.

The bandwidth row is missed at ss by 0.205 MHz and at ff by 0.343 MHz. The regulated ring's fine range is wider than the header ring's (12.9 against 9.8 % at ss), so a fine code moves the ring by 1.90 against 1.43 MHz there, and the trimmed proportional gain of about 4.1 MHz a TDC step is only two codes. The integer part that the DAC takes then spreads the one-step bandwidth over the sub-code offset (4.37 to 10.21 MHz at N = 16), as the design review's finding RV-32 describes. The fine-code modulator of the architecture's section 7.2 is its fix, and a narrower fine range would also narrow the spread.

The supply step row is missed at every corner. The regulator passes a supply step to the ring node almost whole at first, so the ring moves by about 0.46 % a millivolt at tt, against 0.26 % for the header ring, and settles with a time constant of 3.7 ns. A 10 mV step thus shifts the ring's phase by about 0.64 DCO cycles (five TDC steps) within a few nanoseconds, the unwrapped error passes four steps, and the selector hands the loop to the frequency loop in cycle 7. On the same parameter file a time constant of 2.4 ns holds the 10 mV step at tt and one of 2.8 ns does not, so the regulator's loop must settle about 1.5 times faster, or the supply step must reach the ring node more slowly.

The jitter row is met at tt, and its stretch limit of 4 ps is missed by 0.107 ps. Of the random part, 5.18 ps of the 5.28 ps estimate comes from the regulator, whose output noise at 1 MHz is 15.6 nV/√Hz against the plan's 1.5 nV/√Hz. The fit's largest miss is 63 %, below 100 kHz, where the reference's filtered noise falls faster than flicker noise and the loop removes it.

The bench's CPU grew from 733 and 518 s to 3283 and 2874 s at tt and ss. Each of the six ring decks at tt spends 128 ns before the enable, during which the regulated node of the held ring swings between about 550 and 630 mV at about 190 MHz, so that pre-roll costs as much as the running ring. The table runs took 1142 s, the supply runs 957 s and the noise runs 1007 s at tt.

## 5 Library

The classes of the library are listed below.

| Header | Class or function | Use |
|---|---|---|
| `params.hpp` | `Params::read`, `BandCurve` | parameter file and band quadratics |
| `noise.hpp` | `WhiteFm`, `FlickerFm` | seeded noise processes |
| `dco.hpp` | `Dco` | phase accumulator, with `set_table`, `set_offset`, `set_tone`, `step_phase`, `set_start_shift` and noise switches for testbenches |
| `logic.hpp` | `Logic`, `reg`, `ctrl`, `status` | Verilated logic and register names |
| `chip.hpp` | `Chip`, `Bus`, `EdgeSample` | whole model, one reference cycle a call, and the register bus |
| `firmware.hpp` | `start_manual`, `manual_case`, `start_automatic`, `wait_locked`, `kp_cycles`, `ki_share` | register sequences of both modes, and the gains that the manual mode's case copies from the automatic mode |
| `commands.hpp` | `measure_transfer` | bandwidth and peaking of the automatic mode at one N and amplitude, offset 0, as the `bandwidth` command measures them |
| `relock.hpp` | `record_move`, `record_cycles`, `measure_relock`, `relock_moves` | a move's record, a record without a write (after a supply step or during a drift), its relock, lock flag's return and phase settling, and the 72 moves in one circuit |
| `supply.hpp` | `bracket_step`, `supply_step`, `flag_held` | the search for the step that drops the lock flag, one supply step's record from lock at N = 16, and whether the flag held through a record |

## 6 Verification

`make test-model` builds and runs `tests/model/test_model.cpp` on a synthetic table. Its cases are listed below.

| Case | Check |
|---|---|
| Parameter file | A whole file reads, a file without the noise keys reads as noiseless, a missing band reads as missing and fails where a run uses it, and a missing key, part of the noise keys, a repeated or unknown key, a garbled or missing value and noise shares that do not sum to 1 each fail |
| DCO phase | The closed-form phase over a fine and band step matches a 1 fs numerical integral to 10⁻⁶ cycle, and the frequency settles to the table |
| DCO tone | The closed-form phase under a 50 MHz supply tone matches a 1 fs numerical integral to 10⁻⁶ cycle, and the tone adds to the table's frequency |
| DCO start | The first rising crossing comes `dco_start` after the enable |
| Total phase | The PHASE register follows floor(8φ_s) in every one of about 1200 cycles at frequency errors of 0, 3, −7 and 40 MHz with the counter running |
| Manual loop | The loop locks about the samplers' threshold with 16 DCO cycles in every cycle, and a bus write reads back |
| Relock | On a hand-made record of a move, relock waits for the lock flag at cycle 73 while the phase alone settles at cycle 4 and the phase loop at cycle 41, and a wrong count or a phase beyond one step restarts the hold |
| Step search | Boundaries at 1.6 and 3.1 mV are bracketed by 1.5 and 1.75 and by 3.0 and 3.25 mV with one crossing, a step held above a smaller dropped step shows three crossings, and a flag that falls without a step or a step that never drops fails |
| Supply bracket | On the synthetic table at 0.264 %/mV, the bracket either way is a single grid step of 0.25 mV, the step at the hold figure holds the lock flag for 2048 cycles and the step at the drop figure drops it |
| White FM | The displacement variance grows as c·t within 5 % |

All 44 checks pass.
