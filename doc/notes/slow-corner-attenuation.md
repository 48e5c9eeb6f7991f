# Attenuation at 600 MHz at the slow corners

The slow corners calibrate on the lowest codes, where the untrimmed capacitance is the largest
share of every node. Their attenuation at 600 MHz is therefore the weakest of all corners, and
the first extraction of the drawn core took another 1.5 to 2 dB from it.

## Cause

Capacitance from the common-gate gate nodes (gp, gn) to anything that does not follow their own
input is what costs attenuation. At high frequency the gate must track its source through C',
so that the common-gate device stops passing signal. Any other capacitance on the gate breaks
that tracking and lets current through with only a first-order roll-off. In the schematic, 600 fF
from each gate node to ground took 3.9 dB at ss_cold, while the same on the inputs or outputs
gave 0.4 and 0.8 dB more. The gate node carries the common-gate device's own gate-drain
capacitance, the lower plates of the switched C' units that are off, the diode source's drain,
and in the layout the wiring to vss, vdd, the other side and the outputs.

## Attempts

Each row is an AC run of the filter at codes 0, 3, 6, 9, 12 and 15, interpolated to 149 MHz,
with the bench source and load, seed 1 and no mismatch, made on 2026-12-20.

| # | Change | Netlist | ss_cold (dB) | Peaking tt / ff_hot (dB) |
|---|---|---|---|---|
| 0 | old trim law, as landed | schematic | 28.2 | 0.12 / 0.38 |
| 1 | wider law alone (unit 1.2 to 1.4 times the LSB) | schematic | 26.1 to 27.2 | 0.13 / 0.34 |
| 2 | wider law, tail and pair 15% or 25% stronger | schematic | 27.4 to 28.1 | 0.2 to 0.25 / 0.6 to 0.8 |
| 3 | wider law, stronger pair, Cnc with more fixed units | schematic | 28.0 to 28.8 | 0.37 to 0.98 / 0.6 to 1.2 |
| 4 | attempt 3 (unit 1.3 times, tail 320 uA, nine fixed Cnc units) | extracted, first layout | 26.4 | 0.14 / 0.28 |
| 5 | attempt 4 with gp and gn rerouted | extracted | 26.9 | 0.14 / 0.28 |
| 6 | attempt 5 with 150 fF neutralising capacitors from each input to the other output | extracted | 27.1 | 0.16 / 0.14 |
| 7 | C' switches half or three times as wide | schematic | 28.0 / 24.6 | |
| 8 | common-gate pair 600 um instead of 1000 um | schematic | 29.5 | 0.05 / 0.09 |

Neutralisation (attempt 6) and the C' switch width (attempt 7) were dropped. Narrow switches add
loss at 600 MHz, and wide ones load gp through the junctions of the units that are off.

## Fix

The common-gate devices became narrower, which cuts their gate-drain capacitance. The diodes, the
Cnc law and the fixed units were then set again for the best split between slow-corner attenuation
and fast-corner peaking. The layout keeps gp and gn beside their own inputs, and it contacts each
MIM top plate with a short stub, so the plates' met4 stays off the lower plates. The figures of
the final design are those of the sign-off run in the README.
