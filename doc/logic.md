# Ikadro phase-loop logic

## 1 Description

The phase-loop logic turns the eight sampler bits into a phase error and the phase error into the DCO fine code. It runs on the reference clock `clk` (250 MHz) with a synchronous active-high reset `rst`. The samplers decide on the rising reference edge, and the logic captures their word on the falling edge, when it is stable. The codes are updated on the next rising edge, so the phase loop has one reference cycle of latency. The counter loads its count one to two DCO periods after the rising edge, which at the DCO's lowest frequency (about 0.6 GHz) is as late as 3.4 ns, so `count` and `half` are read at the next rising edge and paired there with the word held from the same reference edge. The total phase therefore comes one cycle after the error. The band comes from the BAND register. Band search, gain trim, the loop selector, the frequency loop and lock detection are not part of this first cut. The reference receiver and the bias run from the chip-level enable `pll_en` of the analog top level, because the logic is clocked by the receiver, so the CTRL bits `bias_en` and `rx_en` are driven out but connected to nothing yet.

The logic is built from the modules listed below.

| Module | Function |
|---|---|
| `phase_decode` | Sampler word to bin, validity, phase error and total phase |
| `pi_filter` | Type-II PI filter with a saturating integrator and preset load |
| `regs` | Register block on the bus |
| `ikadro_logic` | Top level: capture of the word and the count, registers, detector and filter |
| `ikadro_cosim` | Wrapper with vector ports for `d_cosim` |

## 2 Phase detector

Sampler k is 1 when ring phase `p[k]` is above `p[k+4]` at the rising reference edge. For a DCO phase in bin b, that is between b/8 and (b+1)/8 of a cycle after the rising crossing of `p0`, the bits `q[b-3]` to `q[b]` (modulo 8) are 1 and the other four are 0. These eight words are the legal words.

The bin is the legal word nearest to the sampler word in Hamming distance. A word one bit away from exactly one legal word is decoded to that word's bin. A word one bit away from two legal words (a run of three or five ones) lies on a threshold and is decoded to the earlier of the two bins. In both cases `valid` is asserted. A word two or more bits from every legal word deasserts `valid`, and the phase loop then holds its codes for that cycle. Of the 256 possible words, 56 are valid.

The target is a sampler threshold, the lower edge of bin `target`, so the error has no zero code. The error is counted in half-steps (a step is one bin) and takes the odd values from −7 to +7:

err = 2 · wrap(bin − target) + 1, with wrap to −4..3.

A positive error means the DCO phase is beyond the target, so the DCO leads and the fine code must fall.

The total DCO phase in eighths of a cycle, modulo 512, combines the count with the bin. The counter delivers `count` (modulo 64) at the first retimer edge k0 that saw the reference edge, and `half` is 1 when the reference edge came more than about half a cycle before k0. The coarse estimate is E = 8 · count − 6 when `half` is 1 and E = 8 · count − 2 otherwise. The total is the value congruent to the bin modulo 8 that is nearest to E, that is E + wrap(bin − E). This keeps the total correct where the count changes inside a TDC bin. For example, with a retimer edge 20 ps after the `p0` crossing at 4.0 GHz, reference edges 15 ps and 25 ps after the crossing of cycle 20 give count 20 without `half` and count 21 with `half`, and both decode to a total of 160. The total is exact while the retimer's sampling point (its clock delay less its setup time) lies within ±0.25 cycle of the `p0` crossing, less the error of the `half` threshold from half a cycle.

## 3 PI filter

The filter holds a signed integrator I in Q11.12 and updates on every reference cycle in which the loop runs and the word is valid:

I[n] = sat(I[n−1] − Ki · err[n])

fine[n] = sat(round(I[n] − Kp · err[n]))

The proportional term is taken about the updated integrator. Rounding is to the nearest code with halves rounded up. Both saturations are at 0 and 255, and the integrator stops at these ends so that it never winds up. Kp and Ki are unsigned Q4.12 in fine-code LSB per half-step of error. The loop gain in DCO cycles per reference cycle is Kp · 16 · Kdco · Tref, with Kdco in Hz per LSB, so a DCO gain of 1.5 MHz per LSB needs Kp of about 1.2 for the loop gain of 0.11 to 0.12, and Ki = Kp/64.

While the loop is stopped, the integrator is loaded with PRESET_FINE on every edge and the fine code with its rounded value, so the DCO already runs at the preset code when the loop starts. The loop is started by setting the run bit in CTRL. The `run` flag rises on the next edge, where the preset is loaded once more and no error is applied. From the following edge on, the filter steps every cycle. Clearing the run bit returns both codes to the preset. After reset the integrator holds 128.0 and the fine code is 128. The filter never changes the band.

## 4 Register map

The register bus is synchronous to `clk`. A write takes place on the rising edge when `bus_en` and `bus_we` are both asserted. `bus_rdata` follows `bus_addr` without a clock. The registers are listed below.

| Address | Register | Access | Reset | Contents |
|---|---|---|---|---|
| 0 | CTRL | R/W | 0x0000 | Block enables and run |
| 1 | N | R/W | 0x0010 | N |
| 2 | BAND | R/W | 0x7F00 | Band override |
| 3 | GAIN | R/W | 0x0000 | Gain override |
| 4 | STATUS | R | | Loop status |
| 5 | FINE | R | | Fine code |
| 6 | ERROR | R/W | 0x0000 | Error flags |
| 7 | KDCO | R/W | 0x0000 | Trimmed DCO gain |
| 8 | PRESET_FINE | R/W | 0x8000 | Preset fine code, Q8.8 |
| 9 | PRESET_TARGET | R/W | 0x0000 | Target threshold |
| 10 | KP | R/W | 0x1000 | Proportional gain, Q4.12 |
| 11 | KI | R/W | 0x0040 | Integral gain, Q4.12 |
| 12 | PHASE | R | | Total phase |
| 13 to 15 | | R | 0x0000 | |

The fields of these registers are listed below. Bits not listed read as 0.

| Register | Bits | Field |
|---|---|---|
| CTRL | 0 | `bias_en` |
| CTRL | 1 | `rx_en` |
| CTRL | 2 | `dco_en` |
| CTRL | 3 | `cnt_en` |
| CTRL | 4 | `out_en` |
| CTRL | 5 | run |
| N | 15:0 | N |
| BAND | 6:0 | Override band, driven on `band` |
| BAND | 14:8 | Top enabled band |
| BAND | 15 | Override enable |
| GAIN | 15:0 | Gain override |
| STATUS | 6:0 | `band` |
| STATUS | 7 | `run` |
| STATUS | 8 | `valid` |
| STATUS | 11:9 | `bin` |
| STATUS | 15:12 | `err` |
| FINE | 7:0 | `fine` |
| ERROR | 15:0 | Error flags |
| KDCO | 15:0 | Trimmed DCO gain |
| PRESET_FINE | 15:0 | Fine code and fraction, Q8.8 |
| PRESET_TARGET | 2:0 | Target threshold |
| KP | 15:0 | Kp, Q4.12 |
| KI | 15:0 | Ki, Q4.12 |
| PHASE | 8:0 | Total phase in eighths |

In this first cut N, GAIN, ERROR, KDCO, the override enable and the top enabled band are stored and read back but act on nothing. A BAND write drives `band` at once, not through a move, because the move and the frequency loop are not built yet.

## 5 Co-simulation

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

## 6 Verification

The testbenches are self-checking and run under Icarus Verilog with `make rtl-test`. Each prints its count of passed and failed checks. The results of that run are listed below.

| Testbench | Cases | Passed | Failed |
|---|---|---|---|
| `phase_decode_tb` | Every bin against every target, every single-bit bubble, validity of all 256 words, total phase at the wrap and across a counter-edge sweep of 80 cycles at twelve retimer settings | 61896 | 0 |
| `pi_filter_tb` | Reset, preset load and rounding, hold, step responses, dither, 2000 random errors against a reference model, both saturations and recovery | 2380 | 0 |
| `ikadro_logic_tb` | Reset with no unknown output, register access and masks, enables, band, preset load on run, one cycle of latency, invalid words, status and total phase, restart, and counts arriving early and late in the cycle, each paired with its own word | 75 | 0 |
| `phase_loop_tb` | Loop closed around a behavioural DCO at N = 16, started a quarter cycle from the target at nominal and ±25% DCO gain, with the total phase checked every cycle | 2015 | 0 |

In `phase_loop_tb` the DCO moves 0.006 cycle per reference cycle for each fine-code LSB (1.5 MHz per LSB at 4.0 GHz), with KP = 0x1333 (1.2) and KI = 0x004D (Kp/64). Every case reached 32 cycles in a row of ±1/2-step errors within 10 cycles of the start, and the phase then stayed within 0.013 to 0.021 cycle (3 to 5 ps) of the threshold.

The unit testbenches also pass when built with Verilator, and the first two pass on the netlists synthesised by Yosys. `make rtl-lint` runs Verilator's lint and a Yosys synthesis that fails on any latch.

The ngspice demo `make cosim-demo` drives the library from a 250 MHz pulse source and a vector file of register writes. It presets the fine code to 150.25, Kp to 2 and Ki to 1/16, and sets run with target 4 against a static sampler word in bin 6, an error of +5 half-steps. The fine code is 150 before and at the load, 135 after 16 steps and 65 after 1 µs, as computed from the filter equations. The deck simulated 1 µs with a 5 ps step in 2.3 to 3.5 s, of which about 1.2 s is the clock and bus sources and bridges without the logic.

A `d_cosim` instance whose library cannot be loaded reports the failure and lets the simulation run with its outputs at 0, so every deck must check the codes it reads.
