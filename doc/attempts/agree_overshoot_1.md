# Overshoot agreement, attempt 1: the model's own DCO table

## 1 Method

The loop bench's transistor run at N = 16 (quarter-cycle step, whole transistor loop at a 4 ps largest step) is repeated on the loop model from the same register writes, start error and preset offset. In this attempt the model takes its DCO from the model bench's own table runs at the corner: the band and fine curves fitted from two runs of the ring, so its gain about the preset is the table's and not the transistor deck's. The samplers carry the thresholds of the threshold deck under the mismatch of seed alder, as the transistor deck does. Both error trajectories are averaged over one limit cycle before settling and overshoot are taken, and each agreement error is the difference as a share of the transistor figure.

## 2 Gains

The phase loop runs at Kp for 0.13 DCO cycle of correction a cycle of error and Ki = Kp/64, set from the transistor deck's own DCO gain, in both runs. The first series ran at 0.115, before the gain trim's target was raised (Ikadro design failures, section 4.6).

## 3 Runs and figures

The runs are listed below. Each is a model figure against the schematic transistor run of the same bench.

| Run | Gain | Settling error, tt / ss / ff | Overshoot error, tt / ss / ff |
|---|---|---|---|
| outside CI, on the transistor runs of the clean-clone CI run at 622e06c | 0.115 | 5.2 / 11.5 / 20.7 % | 1391 / 163 / 991 % |
| `make overshoot-attempts` (`LOOP_ATTEMPTS=1`), one `signoff sim` run of the loop bench a corner at 8220cf4 | 0.13 | 19.3 / 4.3 / 19.5 % | 76 / 181 / 214 % |

## 4 Result

The row takes the worst corner, so the attempt's best figure is 214 % (ff, at 8220cf4), against the 20 % limit. The table's gain differs from the transistor deck's by a few percent about the preset, which moves the model's limit cycle and therefore where it starts after the step. Averaged over one limit cycle the transistor run overshoots by a fraction of a picosecond, so that difference dominates the figure.

The best figure over the three attempts is 58 %, from attempt 2 in the clean-clone CI run at bf7ecc2 (Overshoot agreement, attempt 2, section 4).
