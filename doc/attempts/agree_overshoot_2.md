# Overshoot agreement, attempt 2: the transistor deck's own DCO gain

## 1 Method

The loop bench's transistor run at N = 16 (quarter-cycle step, whole transistor loop at a 4 ps largest step) is repeated on the loop model from the same register writes, start error and preset offset. In this attempt the model's DCO is a line through the frequency and gain of the transistor deck's own point run at the preset band, with the DAC and band settling, ring start and receiver delay from the bench's walk. The samplers carry the thresholds of the threshold deck under the mismatch of seed alder, as the transistor deck does. Both error trajectories are averaged over one limit cycle before settling and overshoot are taken. This is the set-up that CI runs, because it meets agree_settling at every corner.

## 2 Gains

The phase loop runs at Kp for 0.13 DCO cycle of correction a cycle of error and Ki = Kp/64 from the deck's own DCO gain, in both runs. The first run below was at 0.115, before the gain trim's target was raised (Ikadro design failures, section 4.6).

## 3 Runs and figures

The runs are listed below. Each is a model figure against the schematic transistor run of the same bench.

| Run | Gain | Settling error, tt / ss / ff | Overshoot error, tt / ss / ff |
|---|---|---|---|
| clean-clone CI run at 622e06c | 0.115 | 4.6 / 8.5 / 17.2 % | 317 / 223 / 2277 % |
| `make overshoot-attempts`, one `signoff sim` run of the loop bench a corner at 8220cf4 | 0.13 | 3.2 / 4.4 / 9.9 % | 42 / 115 / 100 % |
| one `signoff sim` run of the cut loop bench a corner at 41fed13 | 0.13 | 8.4 / 6.6 / 4.0 % | 67 / 36 / 114 % |
| clean-clone CI run at bf7ecc2 | 0.13 | 2.5 / 3.5 / 7.1 % | 58 / 35 / 5.4 % |

## 4 Result

The row takes the worst corner, so the attempt's best figure is 58 % (tt, clean-clone CI run at bf7ecc2), against the 20 % limit. Averaged over one limit cycle the transistor run overshoots by 1.0 to 4.2 % of the step there, and the model differs from it by at most 1.0 ps. At tt and ss the ring keeps slowing after the step by 0.5 to 0.6 MHz, which a model with one frequency offset cannot follow.

This is the best figure over the three attempts. Per corner the best figures are 42 % at tt (8220cf4), 35 % at ss and 5.4 % at ff (bf7ecc2), all from this attempt.
