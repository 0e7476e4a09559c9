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
| outbuf | `analog/outbuf.sp` | tapered output buffer into a 20 fF clock root |
| top level | `analog/ikadro.sp` | blocks, phase buffers, kit-cell code drivers and wire loads |
| logic | `rtl/*.sv` | sequencer, band search, gain trim, loop selector, frequency loop, PI filter, lock detection and registers |
| loop model | `model/*` | event-driven C++ model of the loop around the Verilated logic |
| measurement | `measure/*` | C++ lock, phase-spacing, jitter and agreement measurement from edge times |

## 2 Results

Every figure below comes from the schematic (ASAP7 models, stated wire loads, no layout) and names the bench and corner that printed it. Nothing has been extracted, because no analog block is drawn on ASAP7. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 85 °C, passives 20 % high) and ff (0.735 V, −40 °C, passives 20 % low).

The closed loop at N = 16, with every analog block on transistors and the logic in `d_cosim`, is summarised below. Each run is the whole transistor run of the `loop` bench at a 4 ps largest step. The DCO search's preset is corrected by one open-loop walk of the whole deck, and the run starts nine reference cycles after power-up and is cut to 48 reference cycles after the quarter-cycle phase step. The figures come from one `signoff sim` run of the bench at each corner at 41fed13, not from a clean-clone CI run.

| Figure | tt | ss | ff |
|---|---|---|---|
| Lock at N = 16 | locked | locked | locked |
| DCO preset from the search, band and fine code | 111, 155.9 | 125, 149.4 | 81, 110.6 |
| Walk's frequency offset at the search's code | 0.95 MHz | 1.68 MHz | 0.93 MHz |
| Fine code after the walk | 155.1 | 148.1 | 110.1 |
| Offset at the run's code, before the step and from the hold window | 0.02 and −0.48 MHz | 0.40 and −0.20 MHz | −1.02 and −0.94 MHz |
| Start error against the target threshold | 72.2 ps | 63.3 ps | 63.7 ps |
| Settling time into 10 ps of the final mean | 60 ns | 60 ns | 44 ns |
| Overshoot past the final mean | 3.48 % | 3.71 % | 4.23 % |
| Locked phase error, mean of the last 32 cycles (about the samplers' own threshold) | −16.5 ps | −21.0 ps | −12.6 ps |
| DCO cycles in each reference cycle | 16 in every cycle | 16 in every cycle | 16 in every cycle |
| Supply power in lock at 4.0 GHz | 1.54 mW | 0.96 mW | 2.52 mW |
| CPU time of the DCO search, the walk, the run and the threshold deck | 184, 122, 1011 and 166 s | 188, 139, 925 and 151 s | 184, 152, 1029 and 147 s |
| Closed-loop cost, projected to 300 ns | 4.63 s a ns, 23.1 min | 4.09 s a ns, 20.5 min | 4.57 s a ns, 22.9 min |
| Whole 300 ns run at tt (`make loop-full`, the earlier bench with up to three walks) | locked: start 75.0 ps, settled in 60 ns, overshoot 3.31 %, final mean −16.8 ps, 16 DCO cycles in every reference cycle, 1.54 mW, 3727 s of CPU | | |
| Model's repeat of the run: settling, model against transistors | 63.2 against 58.3 ns, 8.4 % apart | 61.9 against 58.0 ns, 6.6 % apart | 45.4 against 43.7 ns, 4.0 % apart |
| Model's repeat of the run: overshoot after averaging over one limit cycle | 0.23 against 0.14 %, 67 % apart | 0.38 against 0.60 %, 36 % apart | 1.26 against 0.59 %, 114 % apart |
| Model's repeat of the run: overshoot of the raw errors | 3.02 against 3.33 % | 4.27 against 3.63 % | 4.96 against 4.14 % |
| Limit cycle in the hold window, model against transistors | 6 against 10 cycles, 9.7 against 6.5 ps peak to peak | 7 against 7 cycles, 10.2 against 6.7 ps peak to peak | 10 against 9 cycles, 5.7 against 4.9 ps peak to peak |

CPU time on this machine varies by up to a factor of two between runs of one deck, as other work shares it. Run beside the earlier bench at tt at the same step, the cut bench took 1483 s of CPU against 1944 s. Its one walk took 122 s against 325 s for two, its run 1011 s against 1000 s, and the model's part 166 s against 438 s for the two table runs and the threshold deck. The DCO search is the same in both (184 and 181 s). The 5 ps step held at tt but not at ff (`doc/failures.md`, section 1.10).

The loop model is summarised below. Its parameters come from the `model` bench's own block runs at each corner (a DCO table fitted from two transistor runs of the top level, the DAC and band settling, the thresholds of the eight samplers with the mismatch of seed alder, the counter's retimer point and load delay, and at tt the ring's noise by the noise bench's method). The model then runs the Verilated logic in its automatic mode, from calibration of every N to lock. Relock is the worst of the 72 moves between N = 8 and 16, and bandwidth and peaking are the worst of N = 8, 12 and 16, from a sinusoidal reference phase modulation of two TDC steps peak. Every model figure is a model figure on schematic block parameters.

| Figure | tt | ss | ff |
|---|---|---|---|
| Relock, worst move | 54 cycles (12 to 9) | 95 cycles (8 to 11) | 55 cycles (12 to 8) |
| Bandwidth, worst of N = 8, 12, 16 | 5.63 MHz (N = 12) | 5.68 MHz (N = 16) | 5.59 MHz (N = 12) |
| Peaking, worst of N = 8, 12, 16 | 0.24 dB | 0.25 dB | 0.29 dB |
| Start-up, enable to lock at N = 16 | 2179 cycles | 2063 cycles | 2243 cycles |
| Integrated jitter at 4.0 GHz, 10 kHz to 100 MHz (an estimate from device noise) | 2.02 ps | | |
| Random part by source through the linear loop | 0.78 ps: stage PMOS 32 %, cross-coupled pairs 31 %, stage NMOS 28 %, header 4 %, DAC 3 %, reference 2 % | | |
| Noiseless run (limit cycle and fine quantization, not random jitter) | 2.08 ps | | |

These figures come from the clean-clone CI run at 622e06c of the `model` bench, which took 1208 s of CPU at tt (noise included), 835 s at ss and 975 s at ff. The jitter by source is plotted in `doc/img/jitter_by_source_tt.png`.

The logic's own benches are listed below.

| Bench | Result |
|---|---|
| `logic`, self-checking testbench on the model, at the DCO tables of tt, ss and ff | 1252 checks, 0 failures |
| `reset`, Icarus reset test | 284 output and read-back bits checked, 0 unknown |
| `rtl-test`, unit testbenches | 7 testbenches, 0 failures |

The loop bench then repeats the transistor run on the model, from the same register writes, the offset at the run's code measured on the run's own edges before the step, the measured start error and the DCO gain of the search's point run. Its parameter file holds the preset band alone, as a line through the point run's frequency and gain. The DAC and band settling, the ring's start and the receiver's delay come from the bench's own walk, which steps the fine code by 64 codes and flips the band's lowest bit after its last judged edge, and the sampler and retimer thresholds come from the model bench's threshold deck with the mismatch of seed alder. Both runs are averaged over one limit cycle before settling and overshoot are taken, and the raw overshoot and the hold window's limit-cycle period and peak to peak are printed beside them. A hold window that holds one side of the threshold without a limit cycle is judged on its raw rows, and its period is printed as 0 (`doc/failures.md`, section 4.9). Settling agrees within the specification's 20 % at every corner. Averaged over one limit cycle the transistor run hardly overshoots, so the overshoot row is missed by a difference of under 2 ps, and it stays open after three recorded attempts (`doc/failures.md`, section 4.5). At tt and ss the ring keeps slowing after the step, by 0.5 and 0.6 MHz by the hold window, which a model with one offset cannot follow. At ff the two offsets lie within 0.1 MHz.

The DCO is summarised below. The range and overlap come from the `dco` bench's short sweep (bands 0, 63, 64, 95, 96, 126 and 127, one reference cycle a band and fine end, with the samplers clocked at 250 MHz on the whole top level). The crossings are listed in `doc/failures.md`, section 3.7.

| Figure | tt | ss | ff |
|---|---|---|---|
| Range, band 0 fine 0 to band 127 fine 255 | 0.928 to 6.85 GHz | 0.517 to 4.48 GHz | 1.78 to 10.4 GHz |
| Least band overlap, as a share of a fine range | 55.5 % | 48.0 % | 65.0 % |
| Largest band step (at the top band) | 4.13 % | 4.95 % | 3.18 % |
| Least fine range | 9.07 % | 9.28 % | 8.43 % |
| Fine margin (half the fine range less half the step) | 70.8 codes | 61.2 codes | 81.6 codes |
| Largest carry step against its neighbours | 0.84 | 0.86 | 0.79 |
| Band and fine code for 4.0 GHz | 112, 74.6 | 126, 12.8 | 82, 72.4 |
| DCO gain there | 1.41 MHz a code | 1.31 MHz a code | 1.45 MHz a code |
| Full-scale fine step settled within 2 % | 0.020 ns | 0.046 ns | 0.066 ns |
| DCO power at 4.0 GHz (top level) | 1.34 mW (1.53 mW) | 0.83 mW (0.95 mW) | 2.22 mW (2.55 mW) |
| Bench CPU time | 1107 s | 1030 s | 1266 s |

Every figure in this table is from the clean-clone CI run of the `dco` bench at 8ebd23c. Since then CI runs the short sweep alone, and the rows from the carry step down come from `make corners`, which sets `DCO_DETAIL=1`. The `model` bench prints the DCO gain, the carry step at fine 127 to 128, the DAC settling and the DCO power at its own 4.0 GHz point at every corner.

The other blocks are summarised below.

| Figure | Value | Run |
|---|---|---|
| Ring phase noise at 4.0 GHz, 100 kHz, 1 MHz and 10 MHz | −68.8, −93.0 and −113.8 dBc/Hz (an estimate from the impulse sensitivity function and `.noise`) | `noise` bench, tt, band 111 fine 156, 1.54 mW of top-level power |
| Phase noise at 1 MHz by source | stage PMOS 35.9 %, stage NMOS 29.6 %, cross-coupled pairs 27.3 %, header and bias 4.3 %, DAC 2.9 % | `noise` bench, tt |
| Phase spacing error at 4.0 GHz, worst of 20 mismatch seeds | 1.89 ps (tt), 1.81 ps (ss), 1.94 ps (ff), all from seed aspen | `phases` bench, each corner |
| Phase spacing error with no mismatch | 1.49 ps | `phases` bench, tt |
| Ring frequency at a 1, 2, 2.5, 4 and 5 ps largest step | 4005.7, 4004.7, 4003.9, 4000.7 and 3997.7 MHz | `steps` bench, tt |
| Counter at its top case and at 0.6 GHz | every count and half flag right at tt, ss and ff; 6.625 GHz at tt and ff, 5.625 GHz at ss | `counter` bench, each corner |
| Counter capture, top case and 0.6 GHz | 347 ps and 3.34 ns after the reference edge (tt); at most 3.46 ns at any corner | `counter` bench |
| Counter power, running at the top case and gated | 33.7 µW and 8.7 µW | `counter` bench, tt |
| Reference receiver edges, 10 to 90 % | 11.7 ps rise, 10.9 ps fall | `refrx` bench, tt |
| Reference receiver delay and power | 29.6 ps, 3.2 µW | `refrx` bench, tt |
| Sampler decision on ±1 mV | right both ways, 85 ps to resolve | `sampler` bench, tt |
| Sampler aperture after its clock edge | 15.7 ps | `sampler` bench, tt |
| Bias current and settling | 20.4 µA, 0.35 ns | `bias` bench, tt |
| Output buffer edges into 20 fF plus 5 fF | 12.7 ps rise, 12.9 ps fall, 75 µW | `outbuf` bench, tt |

The loop locks at tt, ss and ff, and the DCO, phase-spacing, lock, power, model, settling-agreement and logic rows are met at every corner where they apply. Every other open row stands in `signoff/pending` with its reason, and `doc/failures.md` keeps the failures met on the way. The tuning curves at three corners, the lock transient, the model's repeat of it at tt, the phase noise and the jitter by source are plotted in `doc/img/`.

## 3 Use

Two commands set up everything on a fresh machine of the project's kind and run it. The first runs the main job, the closed loop at N = 16 at the typical corner. The second builds everything, runs the project's own tests and then the whole sign-off.

```
make lock
make test
```

`make lock` prints the loop's figures and its agreement with the model, and exits non-zero while a row of the same bench is missed (section 2).

CI runs `.ci/run`, which installs what is missing, calls `make test` on a clean clone and prints its wall and CPU time. The `loop` bench runs, at each corner, the DCO search, one walk and the whole transistor loop cut to 48 reference cycles after the phase step, all at a 4 ps largest step, with the model bench's threshold deck beside the run, and then the model's repeat of the run. In the runs of section 2 that took 1400 to 1510 s of CPU a corner, of which the run took 925 to 1029 s, because the closed loop costs 4.1 to 4.6 s of CPU a simulated ns. The last clean-clone CI run (622e06c), with the earlier bench, took 4545 s of wall time and 17198 s of CPU on 8 cores, and its loop bench took 2210 to 2502 s for the walks and the run and 13 to 18 minutes for the model's part at each corner. That run missed the 60 minute aim on 8 cores and the 200 minute CPU aim, and on 2 cores it would take about 145 minutes, past CI's 120 minute limit. The `model` bench takes 14 to 20 minutes of CPU a corner, the `dco` bench 9 to 11 with its short sweep, and the `phases` bench 9 to 10. The specification's two-run method (a behavioural-DCO settling run and ten transistor cycles) cost more here, because the samplers, counter and buffers set the time step either way, so it is kept only as `LOOP_MODE=split`.

The sign-off tool `signoff` is required and comes with the machine image, as do ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD and the ASAP7 kit under `$PDK_ROOT`. `signoff run signoff/ikadro.toml` judges every row of the specification. Its last line gives the verdict, and only SIGNOFF PASS is signed off. Rows, blocks and faults that are not met or not built yet stand in `signoff/pending`, each with its reason, and CI prints that list.

Other targets are listed below.

| Target | Action |
|---|---|
| `make loop-full` | whole 300 ns transistor loop at tt, longer than CI's cut run |
| `make noise` | ring phase noise by source at tt, and its PNG |
| `make steps` | ring frequency against the largest time step at tt |
| `make corners` | `dco`, `counter` and `phases` benches at tt, ss and ff |
| `make crossings` | `dco` bench at the four crossings of the specification's ranges |
| `make tables` | gm/ID and delay tables of the kit, written into `tables/` |
| `make plots` | tuning curves and lock transient, written into `doc/img/` |
| `make rtl-test` | unit testbenches of the logic under Icarus |
| `make model` | the loop model, `build/bin/ikadro_model` |
| `make test-model` | short tests of the model |
| `make logic-bench` | self-checking logic testbench on the model |
