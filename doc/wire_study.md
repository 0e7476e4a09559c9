# Ikadro doubled-wire study

<!-- begin generated table: python3 doc/wire_study.py table; do not edit -->

The one-times figures come from `/tmp/ci13c/build/signoff/ikadro` at 8220cf4. Each twice-the-load figure comes from its own `signoff sim` run under `build/wire2`, named with its commit in the last column. Margin is the distance to the limit in the row's unit, and its share is taken of that limit. A negative margin is a missed row.

| Row | Corner | Limit | Unit | 1× figure | 1× margin | Share | 2× figure | 2× margin | Share | Move | 2× run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dco_low | tt | ≤ 2 | GHz | 0.9279 | 1.0721 | 53.6 % |  |  |  |  | not run |
| dco_low | ss | ≤ 2 | GHz | 0.5166 | 1.4834 | 74.2 % |  |  |  |  | not run |
| dco_low | ff | ≤ 2 | GHz | 1.7755 | 0.2245 | 11.2 % |  |  |  |  | not run |
| dco_high | tt | ≥ 4 | GHz | 6.8495 | 2.8495 | 71.2 % |  |  |  |  | not run |
| dco_high | ss | ≥ 4 | GHz | 4.4813 | 0.4813 | 12.0 % |  |  |  |  | not run |
| dco_high | ff | ≥ 4 | GHz | 10.4496 | 6.4496 | 161.2 % |  |  |  |  | not run |
| band_overlap | tt | ≥ 25 | % | 55.53 | 30.53 | 122.1 % |  |  |  |  | not run |
| band_overlap | ss | ≥ 25 | % | 48 | 23 | 92.0 % |  |  |  |  | not run |
| band_overlap | ff | ≥ 25 | % | 65 | 40 | 160.0 % |  |  |  |  | not run |
| phase_spacing | tt | ≤ 4 | ps | 1.893 | 2.107 | 52.7 % | 1.88 | 2.12 | 53.0 % | -0.013 | `phases-tt` at 1bdedb0 |
| phase_spacing | ss | ≤ 4 | ps | 1.813 | 2.187 | 54.7 % |  |  |  |  | not run |
| phase_spacing | ff | ≤ 4 | ps | 1.934 | 2.066 | 51.6 % |  |  |  |  | not run |
| relock | tt | ≤ 200 | cycles | 75 | 125 | 62.5 % |  |  |  |  | not run |
| relock | ss | ≤ 200 | cycles | 145 | 55 | 27.5 % |  |  |  |  | not run |
| relock | ff | ≤ 200 | cycles | 109 | 91 | 45.5 % |  |  |  |  | not run |
| bandwidth | tt | ≥ 4 and ≤ 10 | MHz | 4.698 | 0.698 | 17.5 % |  |  |  |  | not run |
| bandwidth | ss | ≥ 4 and ≤ 10 | MHz | 5.101 | 1.101 | 27.5 % |  |  |  |  | not run |
| bandwidth | ff | ≥ 4 and ≤ 10 | MHz | 4.858 | 0.858 | 21.4 % |  |  |  |  | not run |
| peaking | tt | ≤ 1.5 | dB | 0.259 | 1.241 | 82.7 % |  |  |  |  | not run |
| peaking | ss | ≤ 1.5 | dB | 0.342 | 1.158 | 77.2 % |  |  |  |  | not run |
| peaking | ff | ≤ 1.5 | dB | 0.426 | 1.074 | 71.6 % |  |  |  |  | not run |
| jitter | tt | ≤ 5 | ps | 2.2831 | 2.7169 | 54.3 % |  |  |  |  | not run |
| jitter_stretch (stretch) | tt | ≤ 4 | ps | 2.2831 | 1.7169 | 42.9 % |  |  |  |  | not run |
| lock_typical | tt | ≥ 1 |  | 1 | 0 | 0.0 % |  |  |  |  | not run |
| lock_corners | tt | ≥ 1 |  | 1 | 0 | 0.0 % |  |  |  |  | not run |
| lock_corners | ss | ≥ 1 |  | 1 | 0 | 0.0 % |  |  |  |  | not run |
| lock_corners | ff | ≥ 1 |  | 1 | 0 | 0.0 % |  |  |  |  | not run |
| power | tt | ≤ 32 | mW | 1.5393 | 30.4607 | 95.2 % |  |  |  |  | not run |
| agree_settling | tt | ≤ 20 | % | 3.24 | 16.76 | 83.8 % |  |  |  |  | not run |
| agree_settling | ss | ≤ 20 | % | 4.38 | 15.62 | 78.1 % |  |  |  |  | not run |
| agree_settling | ff | ≤ 20 | % | 9.9 | 10.1 | 50.5 % |  |  |  |  | not run |
| agree_overshoot | tt | ≤ 20 | % | 41.98 (missed) | -21.98 | -109.9 % |  |  |  |  | not run |
| agree_overshoot | ss | ≤ 20 | % | 115.03 (missed) | -95.03 | -475.1 % |  |  |  |  | not run |
| agree_overshoot | ff | ≤ 20 | % | 100.05 (missed) | -80.05 | -400.2 % |  |  |  |  | not run |
| spur (stretch) | tt | ≤ -35 | dBc | no figure |  |  |  |  |  |  | not run |

These benches have not been run at twice the wire load yet: dco, phases, model, loop (34 bench and corner pairs in all).

Not in the study: `flow` has no bench yet, `logic` simulates no corner and carries no wire load, `reset` simulates no corner and carries no wire load.

<!-- end generated table -->
