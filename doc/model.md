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

where c₂ is the quadratic coefficient of the band and f_off a forced frequency offset (zero unless a testbench or the `agree` command sets it). Edge times are found by Newton's method on this expression.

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
| `word` | sampler word |
| `band`, `fine` | codes after the edge |
| `error(target)` | phase error against the lower threshold of bin `target`, positive when the DCO leads, as the lock measurement takes it from the transistor run |

DCO rising edges and reference edges can be recorded into vectors for the jitter and transfer measurements.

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

## 4 Commands

The executable is called as `ikadro_model PARAMS COMMAND [options]`. It prints `name = value` lines ending with `cpu_s`, and exits non-zero when a figure cannot be made. The commands are listed below.

| Command | Run | Main figures |
|---|---|---|
| `relock [--csv FILE] [--window 1024] [--noise 0] [--trace FILE]` | Start-up calibration in the automatic mode at N = 16, then all 72 moves between different N from 8 to 16 in one Euler circuit, each from the lock of the move before | `relock_cycles` (worst), `relock_from`, `relock_to` |
| `bandwidth [--csv FILE]` | At N = 8, 12 and 16, locked and without noise, a reference phase modulation of two TDC steps peak, swept from 0.5 to 30 MHz on a 15-point grid, refined about the peak and bisected ten times on the −3 dB crossing | `bandwidth_mhz`, `peaking_db` and each N's figures |
| `jitter [--seed 1] [--psd FILE] [--edges 1048576]` | N = 16 locked, DCO edges over about 260 µs, integrated from 10 kHz to 100 MHz, with every source on and with none, then each source's share through the linear loop of the measured bandwidth | `jitter_ps`, `random_estimate_ps`, `random_ps_<source>`, each source's share, `deterministic_ps` |
| `agree --band --fine-q88 --target --kp-q12 --ki-q12 --offset-hz --start-ps --edges --csv [--n 16]` | The transistor loop's register writes in the manual mode, with the DCO offset to N·f_ref plus the given offset at the preset's rounded code, and the ring's start phase shifted so that the first judged edge sees the given error | per-edge csv `time_ns,error_ps,dco_cycles` |

The relock time is the first reference cycle, counted from the N write, from which the DCO phase stays within one TDC step of its locked point for 64 cycles. The locked point is the circular mean of the phase over the last 64 cycles of the move, and a cycle with a count other than N counts as out of lock. The bandwidth row takes, of the three N, the bandwidth with the least margin to 4 and 10 MHz and the largest peaking. `bandwidth` also prints the cycles that the loop selector spent in the frequency loop under the stimulus, which should be none.

The noiseless `jitter` run has no random jitter, so its figure is printed as `deterministic_ps`, the limit cycle and fine-code quantization alone. The bang-bang loop mixes its limit cycle with the noise, so a source's part cannot be read from a run with that source alone. Each source's part is instead its spectrum integrated through the linear loop (Kp, Ki = Kp/64 and two cycles of delay) whose gain is set so that its −3 dB point is the model's own measured bandwidth at N = 16. The DCO's groups pass through 1 − H and the reference jitter through H. These parts are an estimate, printed as `random_ps_<source>` with their root sum of squares as `random_estimate_ps`, while `jitter_ps` comes from the time-domain run with every source on.

The `agree` command starts the ring twice. The first run finds the error at the first judged edge with the ring started at `dco_phase0`, and the second shifts the start phase by the difference. Both runs are open loop up to that edge, so the start error is set exactly.

`--mode manual` on `bandwidth` and `jitter` replaces the automatic mode's calibration with the manual phase loop, started from the band whose fine code for N·f_ref lies nearest mid-scale, with Kp for 0.115 DCO cycle a cycle from the table's gain there and Ki = Kp/64. It serves bring-up only.

## 5 Library

The classes of the library are listed below.

| Header | Class or function | Use |
|---|---|---|
| `params.hpp` | `Params::read`, `BandCurve` | parameter file and band quadratics |
| `noise.hpp` | `WhiteFm`, `FlickerFm` | seeded noise processes |
| `dco.hpp` | `Dco` | phase accumulator, with `set_table`, `set_offset`, `step_phase`, `set_start_shift` and noise switches for testbenches |
| `logic.hpp` | `Logic`, `reg`, `ctrl`, `status` | Verilated logic and register names |
| `chip.hpp` | `Chip`, `Bus`, `EdgeSample` | whole model, one reference cycle a call, and the register bus |
| `firmware.hpp` | `start_manual`, `manual_case`, `start_automatic`, `wait_locked` | register sequences of both modes |

## 6 Verification

`make test-model` builds and runs `tests/model/test_model.cpp` on a synthetic table. Its cases are listed below.

| Case | Check |
|---|---|
| Parameter file | A whole file reads, a file without the noise keys reads as noiseless, a missing band reads as missing and fails where a run uses it, and a missing key, part of the noise keys, a repeated or unknown key, a garbled or missing value and noise shares that do not sum to 1 each fail |
| DCO phase | The closed-form phase over a fine and band step matches a 1 fs numerical integral to 10⁻⁶ cycle, and the frequency settles to the table |
| DCO start | The first rising crossing comes `dco_start` after the enable |
| Total phase | The PHASE register follows floor(8φ_s) in every one of about 1200 cycles at frequency errors of 0, 3, −7 and 40 MHz with the counter running |
| Manual loop | The loop locks about the samplers' threshold with 16 DCO cycles in every cycle, and a bus write reads back |
| White FM | The displacement variance grows as c·t within 5 % |

All 23 checks pass.
