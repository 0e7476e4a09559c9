# Ikadro doubled-wire study

## 1 Design

No analog block of Ikadro is drawn on ASAP7, so no netlist is extracted, and every figure comes from the schematic with stated wire loads. In place of extraction every margin of the specification is taken again with every wire load doubled. Each wire load in the netlists and benches is a capacitor to ground written `{X*cap_spread*wire_scale}`, where X is the load of its net class. The corners set `wire_scale = 1`, and the study runs every bench with `--at wire_scale=2`, which doubles every wire load and leaves every device and designed capacitor as it is.

The loads by net class are listed below.

| Net class | Load at one times (fF) |
|---|---|
| Local net inside a block, stack and bank plate nodes included | 0.15 |
| Phase net, ring to sampler and phase buffer, and phase buffer output | 0.5 |
| Reference net, receiver to samplers, retimer and logic | 2.0 |
| Code and enable bit, logic to block | 1.0 |
| Sampler output and count bit, block to logic | 1.0 |
| Bias line | 1.0 |
| Output clock to the SoC, beside its 20 fF pin | 5.0 |

## 2 Runs

### 2.1 Doubled-wire runs

`make wire-study` reads the rows of `signoff/ikadro.toml` and of the locked limits that it includes, and runs every bench that has a row at each corner its rows judge, as `signoff sim signoff/ikadro.toml BENCH --corner C --at wire_scale=2 --out build/wire2/BENCH-C`. These are the `dco`, `phases`, `model` and `loop` benches at tt, ss and ff, and the `outbuf` bench once its row is in the configuration. The `logic` and `reset` benches simulate no corner and carry no wire load, and the flow's rows have no bench yet, so they are named in the table and not run. The runs go in parallel up to the machine's core count, longest first (`loop`, `model`, `dco`, `phases`, then the rest). From the CI run's bench times the whole study costs about two hours of CPU.

Each run leaves `BENCH-C.json` beside its folder, with the command, the commit, the exit code, the CPU time and whether the run made its figures. `signoff sim` exits with 1 for a missed row as well as for a failed run, so a run counts as failed when it exits with any other code, or when a row that gates something got no figure from it. The target writes the table after the last run and then exits non-zero if any run failed. `WIRE_BENCHES` and `WIRE_CORNERS` take a subset (for example `make wire-study WIRE_BENCHES=phases WIRE_CORNERS=tt`).

### 2.2 Table

The table in section 3 is written by `doc/wire_study.py` between its two marker lines, and the rest of this file is kept. It takes the one-times figures from a folder of a `signoff run` or a `signoff sim --out` at `wire_scale = 1` (its `spec/values.csv`), and the twice-the-load figures from `build/wire2`. The commands are listed below.

| Command | Action |
|---|---|
| `make wire-study WIRE_BASE=DIR` | every run at twice the load, then the table against the one-times run in DIR (default `build/signoff/ikadro`, which `make signoff` writes) |
| `make wire-table WIRE_BASE=DIR` | the table alone, from the runs already in `build/wire2` |
| `python3 doc/wire_study.py table --base DIR --base-commit HASH` | the table, with the one-times run's commit given where the tree that holds DIR has moved on since that run |

A row is left out at a corner that it does not judge (jitter and power at ss and ff, for example). Where a bench prints a figure more than once, the value nearest the limit is taken. A figure past its limit is marked as missed, and the rows missed at twice the load are listed under the table.

## 3 Margins at twice the wire load

Only the `phases` bench at tt has been run at twice the wire load so far, as the test of the target. The other benches and corners wait for the final circuits. The one-times figures are those of the clean-clone CI run at 8220cf4, whose analog netlists and benches are the same as those of the twice-the-load run.

<!-- begin generated table: python3 doc/wire_study.py table; do not edit -->

The one-times figures come from the run in `/tmp/ci13c/build/signoff/ikadro` at 8220cf4, each from its `spec/BENCH/CORNER` folder. Each twice-the-load figure comes from its own `signoff sim` run under `build/wire2`. The last column names the bench's folder of each run, with its commit. Margin is the distance to the limit in the row's unit, followed by its share of that limit. A negative margin is a missed row.

| Row | Corner | Limit | Unit | 1× figure | 1× margin | 2× figure | 2× margin | Move | Runs at 1× and 2× |
|---|---|---|---|---|---|---|---|---|---|
| dco_low | tt | ≤ 2 | GHz | 0.9279 | 1.0721 (53.6 %) |  |  |  | `dco/tt` at 8220cf4, not run |
| dco_low | ss | ≤ 2 | GHz | 0.5166 | 1.4834 (74.2 %) |  |  |  | `dco/ss` at 8220cf4, not run |
| dco_low | ff | ≤ 2 | GHz | 1.7755 | 0.2245 (11.2 %) |  |  |  | `dco/ff` at 8220cf4, not run |
| dco_high | tt | ≥ 4 | GHz | 6.8495 | 2.8495 (71.2 %) |  |  |  | `dco/tt` at 8220cf4, not run |
| dco_high | ss | ≥ 4 | GHz | 4.4813 | 0.4813 (12.0 %) |  |  |  | `dco/ss` at 8220cf4, not run |
| dco_high | ff | ≥ 4 | GHz | 10.4496 | 6.4496 (161.2 %) |  |  |  | `dco/ff` at 8220cf4, not run |
| band_overlap | tt | ≥ 25 | % | 55.53 | 30.53 (122.1 %) |  |  |  | `dco/tt` at 8220cf4, not run |
| band_overlap | ss | ≥ 25 | % | 48 | 23 (92.0 %) |  |  |  | `dco/ss` at 8220cf4, not run |
| band_overlap | ff | ≥ 25 | % | 65 | 40 (160.0 %) |  |  |  | `dco/ff` at 8220cf4, not run |
| phase_spacing | tt | ≤ 4 | ps | 1.893 | 2.107 (52.7 %) | 1.88 | 2.12 (53.0 %) | −0.013 | `phases/tt` at 8220cf4, `phases-tt` at 1bdedb0 |
| phase_spacing | ss | ≤ 4 | ps | 1.813 | 2.187 (54.7 %) |  |  |  | `phases/ss` at 8220cf4, not run |
| phase_spacing | ff | ≤ 4 | ps | 1.934 | 2.066 (51.6 %) |  |  |  | `phases/ff` at 8220cf4, not run |
| relock | tt | ≤ 200 | cycles | 75 | 125 (62.5 %) |  |  |  | `model/tt` at 8220cf4, not run |
| relock | ss | ≤ 200 | cycles | 145 | 55 (27.5 %) |  |  |  | `model/ss` at 8220cf4, not run |
| relock | ff | ≤ 200 | cycles | 109 | 91 (45.5 %) |  |  |  | `model/ff` at 8220cf4, not run |
| bandwidth | tt | ≥ 4 and ≤ 10 | MHz | 4.698 | 0.698 (17.5 %) |  |  |  | `model/tt` at 8220cf4, not run |
| bandwidth | ss | ≥ 4 and ≤ 10 | MHz | 5.101 | 1.101 (27.5 %) |  |  |  | `model/ss` at 8220cf4, not run |
| bandwidth | ff | ≥ 4 and ≤ 10 | MHz | 4.858 | 0.858 (21.4 %) |  |  |  | `model/ff` at 8220cf4, not run |
| peaking | tt | ≤ 1.5 | dB | 0.259 | 1.241 (82.7 %) |  |  |  | `model/tt` at 8220cf4, not run |
| peaking | ss | ≤ 1.5 | dB | 0.342 | 1.158 (77.2 %) |  |  |  | `model/ss` at 8220cf4, not run |
| peaking | ff | ≤ 1.5 | dB | 0.426 | 1.074 (71.6 %) |  |  |  | `model/ff` at 8220cf4, not run |
| jitter | tt | ≤ 5 | ps | 2.2831 | 2.7169 (54.3 %) |  |  |  | `model/tt` at 8220cf4, not run |
| jitter_stretch (stretch) | tt | ≤ 4 | ps | 2.2831 | 1.7169 (42.9 %) |  |  |  | `model/tt` at 8220cf4, not run |
| lock_typical | tt | ≥ 1 |  | 1 | 0 (0.0 %) |  |  |  | `loop/tt` at 8220cf4, not run |
| lock_corners | tt | ≥ 1 |  | 1 | 0 (0.0 %) |  |  |  | `loop/tt` at 8220cf4, not run |
| lock_corners | ss | ≥ 1 |  | 1 | 0 (0.0 %) |  |  |  | `loop/ss` at 8220cf4, not run |
| lock_corners | ff | ≥ 1 |  | 1 | 0 (0.0 %) |  |  |  | `loop/ff` at 8220cf4, not run |
| power | tt | ≤ 32 | mW | 1.5393 | 30.4607 (95.2 %) |  |  |  | `loop/tt` at 8220cf4, not run |
| agree_settling | tt | ≤ 20 | % | 3.24 | 16.76 (83.8 %) |  |  |  | `loop/tt` at 8220cf4, not run |
| agree_settling | ss | ≤ 20 | % | 4.38 | 15.62 (78.1 %) |  |  |  | `loop/ss` at 8220cf4, not run |
| agree_settling | ff | ≤ 20 | % | 9.9 | 10.1 (50.5 %) |  |  |  | `loop/ff` at 8220cf4, not run |
| agree_overshoot | tt | ≤ 20 | % | 41.98 (missed) | −21.98 (−109.9 %) |  |  |  | `loop/tt` at 8220cf4, not run |
| agree_overshoot | ss | ≤ 20 | % | 115.03 (missed) | −95.03 (−475.1 %) |  |  |  | `loop/ss` at 8220cf4, not run |
| agree_overshoot | ff | ≤ 20 | % | 100.05 (missed) | −80.05 (−400.2 %) |  |  |  | `loop/ff` at 8220cf4, not run |
| spur (stretch) | tt | ≤ −35 | dBc | no figure |  |  |  |  | none, not run |

Not yet run at twice the wire load: dco at tt, ss and ff; phases at ss and ff; model at tt, ss and ff; loop at tt, ss and ff.

Not in the study: `flow` has no bench yet, `logic` simulates no corner and carries no wire load, `reset` simulates no corner and carries no wire load.

<!-- end generated table -->

At twice the load the `phases` bench at tt found its 4.0 GHz point on band 112 (fine 121) instead of band 111 (fine 164). Its search probes give the cause: band 111 at fine 128 ran at 3.889 GHz against 3.967 GHz (−2.0 %), and band 127 at fine 128 at 6.410 against 6.645 GHz (−3.5 %). The phase loads are equal on every phase, so the worst spacing error moved by only −0.013 ps (seed aspen both times), and its margin stays at 53 % of the limit.

The top band moves most, because every open switch of the bank leaves its bottom plate's wire load in series with its capacitor (section 4). The row nearest its limit that this bears on is `dco_high` at ss (4.48 GHz, 12 % above the 4.0 GHz limit). If ss moved by the same share as tt, it would keep about 8 %, but this is an estimate and the `dco` bench has not been run at twice the load.

## 4 Sensitive nets

The `wires` bench (`benches/wire_sensitivity.py`, `make wire-sensitivity`) doubles the wire loads of one group of nets at a time and measures the figures that wire loads can move. It copies the corner's netlist, the ring's short deck and its own deck into the run folder, and on each copy it replaces `wire_scale` with `wire_group = 2*wire_scale` on the loads of the chosen group alone. Every load joins exactly one group, and a load that matches no group stops the bench. The product netlists are never changed.

Three decks are run at tt, one simulation at a time:
- The ring's short deck (`benches/ring.sp`) at band 111, three reference cycles at fine 140, 172 and 156, as in the preset search's point run. It gives the ring frequency at fine 156, the DCO gain over the 32 codes and the supply power.
- The whole top level on the same codes, for the counter and the output buffer, which the short deck leaves out. The counter is gated, as in lock.
- The sampler bench's own deck, which gives the resolution time of a ±1 mV decision and the aperture (the instant after the clock edge at which a crossing flips the decision, to 0.16 ps).

The baselines at one times are listed below.

| Deck | Figure | Value |
|---|---|---|
| Ring, short deck | frequency at band 111, fine 156 | 4000.43 MHz |
| Ring, short deck | DCO gain | 1.2554 MHz a code |
| Ring, short deck | supply power | 1459.8 µW |
| Whole top level | frequency, DCO gain, supply power | 4000.39 MHz, 1.2555 MHz a code, 1539.3 µW |
| Sampler | resolution time and aperture | 85.18 ps and 15.70 ps |

The moves with each group at twice its wire load are listed below. A move in fine codes is taken at the baseline's DCO gain.

| Group | Nets | Frequency | In codes | DCO gain | Power | Sampler resolution | Sampler aperture |
|---|---|---|---|---|---|---|---|
| All groups | every wire load | −78.75 MHz (−1.97 %) | −62.7 | −2.19 % | +11.77 µW | +39.41 ps | +5.31 ps |
| Bank | bottom plates `xb` and bit inverters `bb` of the band bank | −49.11 MHz | −39.1 | −1.30 % | +0.22 µW | | |
| Phase | `p0` to `p7` | −30.30 MHz | −24.1 | −0.80 % | +0.65 µW | +0.05 ps | −0.47 ps |
| Phase buffers | `pb0` to `pb7` and the dummies' outputs `pd` | −0.13 MHz | −0.10 | −0.03 % | +10.68 µW | | |
| Reference | `ref` and the receiver's nodes (the clock wire in the sampler deck) | +0.02 MHz | +0.02 | −0.04 % | +0.30 µW | +1.09 ps | +1.09 ps |
| Codes | code and enable wires, with the bench's driver nets | +0.02 MHz | +0.02 | −0.03 % | 0.00 µW | | |
| Sampler | StrongARM internal nodes | 0.00 MHz | 0.00 | −0.02 % | +0.02 µW | +25.11 ps | +4.53 ps |
| Sampler outputs | `q`, `qb` and their receivers' outputs | 0.00 MHz | 0.00 | 0.00 % | 0.00 µW | +12.69 ps | 0.00 ps |
| Ring | `vring`, `sp0`, `sn4`, `enb` | 0.00 MHz | 0.00 | +0.01 % | 0.00 µW | | |
| DAC | `nrep`, `vbd`, `fb`, `d` | 0.00 MHz | 0.00 | 0.00 % | 0.00 µW | | |
| Bias | `vbp` and the bias core | 0.00 MHz | 0.00 | 0.00 % | 0.00 µW | | |
| Counter, short deck | the two input flops on `ref` | 0.00 MHz | 0.00 | 0.00 % | 0.00 µW | | |
| Counter, whole top level | counter and count wires | 0.00 MHz | 0.00 | 0.00 % | +3.17 µW | | |
| Output buffer, whole top level | buffer nodes and `clk_out` | 0.00 MHz | 0.00 | 0.00 % | +10.93 µW | | |

Every figure is from the schematic, in the `wires` bench's run at tt at commit 7275f1e (`build/wires/spec/wires/tt`, 1072 s of CPU). The moves of single groups add up to −79.49 MHz, against −78.75 MHz with every group doubled at once.

Two groups set the ring's frequency. The bank's bottom plates move it most. At band 111 six of the seven bits are open, and each open switch leaves its plate's 0.15 fF in series with its capacitor, about 0.88 fF on each phase node in all, so doubling adds about as much again. The phase nets add 0.5 fF each. Both act on every phase node alike, so the ring slows by 2 % without any skew between phases. The bank's share grows toward the top band, where every bit is open and the node carries the least capacitance, which is why band 127 moved by 3.5 % in the `phases` run. The DCO gain falls by 2.2 %, which the gain trim measures and takes up. The ring's own supply, enable and DAC nodes sit on the 120 fF `Cring` or behind wide devices, and move neither the frequency nor the gain. The DAC's settling, which the `model` bench measures, was not measured here.

The sampler's figures are set by its own internal nodes and its output wires. Its resolution time rises from 85 to 125 ps, against the 2 ns before the logic reads the outputs, and both ±1 mV decisions stay right. The aperture moves by 5.3 ps. It moves alike in all eight samplers, so every threshold of the detector shifts by the same time. That moves the locked phase error and leaves the 31.25 ps steps as they are.

Power rises by 0.8 % at the 4.0 GHz point, most of it in the phase buffers' outputs and the output buffer's clock wire.
