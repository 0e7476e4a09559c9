# Regulator noise, attempt 2: larger amplifier, smaller resistor, filtered bias

## 1 Method

The deck of attempt 1 (Regulator noise, attempt 1, section 1) at ss, with the amplifier's tail raised to 600 µA, the series resistor halved to 125 Ω with the DAC unit doubled to keep the code step, and the tail and DAC bias gates behind 2 µs RC filters. The deck was an exploration deck at 280f4fb, run from the build folder and not kept. The same amplifier without the filters was run as a check of the bias line's share.

## 2 Figures

The runs at 1 MHz, ss, are listed below.

| Circuit | nV/√Hz |
|---|---|
| 600 µA amplifier, 125 Ω, bias unfiltered | 10.2 |
| 600 µA amplifier, 125 Ω, 2 µs bias filters | 4.6 |

## 3 Result

4.6 nV/√Hz, the best of the three attempts, against 1.5 nV/√Hz. The circuit cannot ship as run: a 2 µs filter cannot charge in the 128 ns between the bias enable and the ring's enable, and a 125 Ω resistor with a doubled DAC unit draws twice the DAC current. Unfiltered, the bias line dominates (10.2 nV/√Hz), so a filter is needed, and it must be shorted at start.
