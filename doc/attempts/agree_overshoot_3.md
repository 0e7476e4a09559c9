# Overshoot agreement, attempt 3: samplers without mismatch

## 1 Method

The loop bench's transistor run at N = 16 (quarter-cycle step, whole transistor loop at a 4 ps largest step) is repeated on the loop model from the same register writes, start error and preset offset, with the DCO as in attempt 2 (a line through the transistor deck's own point run). In this attempt the model's samplers take the thresholds of the threshold deck run without mismatch, so the model's detector has evenly placed thresholds while the transistor deck keeps the mismatch of seed alder. Both error trajectories are averaged over one limit cycle before settling and overshoot are taken.

## 2 Gains

The phase loop runs at Kp for 0.13 DCO cycle of correction a cycle of error and Ki = Kp/64 from the deck's own DCO gain, in both runs. The first series ran at 0.115, before the gain trim's target was raised (Ikadro design failures, section 4.6).

## 3 Runs and figures

The runs are listed below. Each is a model figure against the schematic transistor run of the same bench.

| Run | Gain | Settling error, tt / ss / ff | Overshoot error, tt / ss / ff |
|---|---|---|---|
| outside CI, on the transistor runs of the clean-clone CI run at 622e06c | 0.115 | 1.8 / 6.6 % / no figure | 443 / 178 % / no figure |
| `make overshoot-attempts` (`LOOP_ATTEMPTS=1`), one `signoff sim` run of the loop bench a corner at 8220cf4 | 0.13 | 1.4 / 11.1 / 2.7 % | 76 / 64 / 38 % |

At 622e06c the threshold deck without mismatch stopped at ff on a collapsed time step at `ref_in`, so that run has no ff figure. At 8220cf4 the deck ran at ff on its third clock edge.

## 4 Result

The row takes the worst corner, so the attempt's best figure is 76 % (tt, at 8220cf4), against the 20 % limit. Even thresholds move the model's locked phase and limit cycle away from the transistor deck's, which carries the mismatch, so this set-up does not compare like with like.

The best figure over the three attempts is 58 %, from attempt 2 in the clean-clone CI run at bf7ecc2 (Overshoot agreement, attempt 2, section 4).
