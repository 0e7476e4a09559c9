# Regulator noise, attempt 1: first-cut regulator

## 1 Method

The regulator's output noise at 1 MHz is taken from `.noise` at the ring node, with the ring replaced by its average load at the top band at ss (161 Ω, 1.1 mA, 300 fF), the loop closed and the reference a noiseless 0.600 V source through the series resistor. The deck was an exploration deck at 280f4fb, run from the build folder and not kept. Its circuit was the first cut of the regulator: a five-transistor amplifier with a 240 µA tail, a 950 fF Miller capacitor, a 250 Ω series resistor and the bias line taken straight from the bias block.

## 2 Figures

The output noise and its main parts at 1 MHz, ss, are listed below.

| Part | nV/√Hz |
|---|---|
| Input pair and loads | 6.5 |
| Bias line through the tail and the DAC | 5.0 |
| Series resistor | 2.2 |
| Total | 9.2 |

## 3 Result

9.2 nV/√Hz against the target of 1.5 nV/√Hz. The amplifier's input-referred noise reaches the ring node at unity in band, since the ring node is the amplifier's feedback input, so every source of the amplifier adds in full.
