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
| logic | `rtl/*.sv` | phase decode, PI filter and registers of the phase loop |

## 2 Results

Every figure below comes from the schematic (ASAP7 models, stated wire loads, no layout) at the typical corner (tt, 0.70 V, 25 °C), and names the bench that printed it. Nothing has been extracted, because no analog block is drawn on ASAP7.

| Figure | Value | Run |
|---|---|---|
| Whole transistor loop at N = 16, every block on transistors | locked | `loop` bench, tt, whole transistor run, 48 reference cycles after the step at a 4 ps largest step |
| Start error against the target threshold | 56.4 ps (the threshold nearest a quarter cycle) | `loop` bench, tt, whole transistor run |
| Settling time into 10 ps of the final mean | 44 ns | `loop` bench, tt, whole transistor run |
| Overshoot past the final mean | 8.1 % of the start error | `loop` bench, tt, whole transistor run |
| Locked phase error, last 32 cycles | mean -16.5 ps, limit cycle -12.0 to -22.4 ps (about the samplers' own threshold) | `loop` bench, tt, whole transistor run |
| DCO cycles in each reference cycle | 16 in every cycle from the step on | `loop` bench, tt, whole transistor run |
| Supply power in lock at 4.0 GHz | 0.271 mW | `loop` bench, tt, whole transistor run, last 32 cycles |
| Loop run cost | 2615 s of CPU for the walks and the run, 7.70 s a simulated ns in lock, 38.5 min projected for 300 ns | `loop` bench, tt, clean-clone CI run |
| Whole 300 ns transistor run | locked: start 56.4 ps, settled in 44 ns, overshoot 7.8 %, final mean -16.7 ps, limit cycle -12.0 to -22.4 ps, 16 DCO cycles in every reference cycle, 0.271 mW, 3308 s of CPU | `make loop-full`, tt, 4 ps largest step |
| DCO range, band 0 fine 0 to band 63 fine 255 | 1.39 to 6.01 GHz | `dco` bench, tt |
| Least band overlap, largest band step | 51.5 % of a fine range, 4.63 % | `dco` bench, tt |
| Least fine range, fine margin | 9.43 % of the frequency, 65.7 codes | `dco` bench, tt |
| DCO power near 4.0 GHz | 0.113 mW | `dco` bench, tt |
| DCO preset for 4.0 GHz | band 53, fine 89.7, 1.85 MHz a code | `loop` bench, tt, DCO search in the DCO bench's deck |
| Preset refined in the loop deck | fine 109.4 after open-loop walks with offsets of -32.2, -3.67 and -0.45 MHz | `loop` bench, tt, walks at the run's 4 ps step |
| Reference receiver edges, 10 to 90 % | 11.7 ps rise, 10.9 ps fall | `refrx` bench, tt |
| Reference receiver delay and power | 29.6 ps, 3.2 µW | `refrx` bench, tt |
| Sampler decision on ±1 mV | right both ways, 85 ps to resolve | `sampler` bench, tt |
| Sampler aperture after its clock edge | 15.7 ps | `sampler` bench, tt |
| Counter at 5 GHz, retimed capture | 20 counts a reference cycle, 311 ps capture | `counter` bench, tt |
| Counter power, gated and at 4 GHz | 4.8 µW, 17.3 µW | `counter` bench, tt |
| Bias current and settling | 20.4 µA, 0.35 ns | `bias` bench, tt |
| Output buffer edges into 20 fF plus 5 fF | 12.7 ps rise, 12.9 ps fall, 75 µW | `outbuf` bench, tt |

The DCO rows are met at tt but not over corners. At ss the ring reaches only 3.94 GHz, so the loop has no band for 4.0 GHz. At ff the `dco` bench stops early on a collapsed time step, and the loop holds 16 DCO cycles in every reference cycle but drifts off its threshold (`doc/failures.md`, section 1.7). The loop therefore locks at tt alone. These and every other open row stand in `signoff/pending` with their reasons, and `doc/failures.md` keeps the failures met on the way. The lock transient and the tuning curves are plotted in `doc/img/`.

## 3 Use

Two commands set up everything on a fresh machine of the project's kind and run it. The first runs the main job, the closed loop at N = 16 at the typical corner. The second builds everything, runs the project's own tests and then the whole sign-off.

```
make lock
make test
```

`make lock` prints the loop's figures, and exits non-zero while the agreement rows of the same bench have no model to compare with.

CI runs `.ci/run`, which installs what is missing, calls `make test` on a clean clone and prints its wall and CPU time. The `loop` bench runs the whole transistor loop at each corner, cut to 48 reference cycles after the phase step. At tt that takes about 46 minutes of CPU, past the 30 minute aim of the specification, and at ff, where it runs at a 2.56 ps step, about 66 minutes. The last clean-clone CI run took 4090 s of wall time and 8621 s of CPU on 8 cores. The specification's two-run method (a behavioural-DCO settling run and ten transistor cycles) cost more here, because the samplers, counter and buffers set the time step either way, so it is kept only as `LOOP_MODE=split`.

The sign-off tool `signoff` is required and comes with the machine image, as do ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD and the ASAP7 kit under `$PDK_ROOT`. `signoff run signoff/ikadro.toml` judges every row of the specification. Its last line gives the verdict, and only SIGNOFF PASS is signed off. Rows, blocks and faults that are not met or not built yet stand in `signoff/pending`, each with its reason, and CI prints that list.

Other targets are listed below.

| Target | Action |
|---|---|
| `make loop-full` | whole 300 ns transistor loop at tt, longer than CI's cut run |
| `make tables` | gm/ID and delay tables of the kit, written into `tables/` |
| `make plots` | tuning curves and lock transient, written into `doc/img/` |
| `make rtl-test` | unit testbenches of the logic under Icarus |
