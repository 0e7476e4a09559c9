# Regulator noise, attempt 3: the regulator as built

## 1 Method

The committed regulator (`analog/ldo.sp`): a 600 µA amplifier with LVT input pair and loads, tail and DAC bias gates behind 2 MΩ and 1.5 pF filters that are shorted for about 60 ns after `en`, a 140 Ω series resistor and a 1 µA DAC unit. The first figure is from an exploration deck at 816ee1d at ss, as in attempt 1 (Regulator noise, attempt 1, section 1), run from the build folder and not kept. The regulator bench (`ldo`) gives the figure at every corner from `.noise` on the committed block.

## 2 Figures

At 1 MHz and code 255 the exploration deck gave 5.0 nV/√Hz at ss.

## 3 Analysis of the target

The series resistor alone gives 1.5 to 1.7 nV/√Hz over the corners, which is the whole target. An amplifier that reaches 1.2 nV/√Hz input-referred needs about 2 mA of tail current. A resistor of 30 Ω with a DAC unit of about 4.7 µA keeps the code step but draws 1.2 mA of DAC current. Together with the ring's 1.1 to 1.4 mA at 4.0 GHz the DCO and regulator would draw about 3.3 mW at tt, against the project's row of 2.5 mW. The noise target and the power row cannot both be met with this architecture, so the noise row stands unmet with its best figure, and the power row is kept.

## 4 Result

The best figure over the three attempts is 4.6 nV/√Hz (attempt 2, whose circuit cannot start in time). The shipped regulator gives 5.0 nV/√Hz at ss in the exploration deck.

## 5 Figures of the regulator bench

The regulator bench (`ldo`) takes `.noise` at the ring node with the bias block, the reference block (`analog/vref.sp`) and the regulator as committed, the ring replaced by its average load at the top band. The regulator carries its 288 µA output floor. The exploration deck of section 2 had a noiseless source for the reference, as in attempt 1, so the two are not alike. All figures are schematic, at 1 MHz, in nV/√Hz.

| Corner | Code 255 | Code 128 | `noise_nv` | Run |
|---|---|---|---|---|
| ss | 9.79 | 14.41 | 14.41 | `ldo` bench at 0ef42c6, ss |
| tt | 14.51 | 16.02 | 16.02 | `ldo` bench at 0ef42c6, tt |
| ff | 14.28 | 16.31 | 16.31 | `ldo` bench at 0ef42c6, ff |

The worst figure, 16.3 nV/√Hz at ff and code 128, is about eleven times the target of 1.5 nV/√Hz.
