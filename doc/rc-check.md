# Wiring resistance of the drawn core

The sign-off simulates the drawn biquad and negative capacitance from a capacitance-only
extraction with merged fingers. `make rc-check` extracts the same layout again with wiring
resistance (a copy of each block's configuration with `parasitics = "rc"`, then `signoff
extract`), solves the resistor network of every signal net, and simulates both netlists at
tt, ss_cold and ff_hot. Magic's RC netlist keeps every finger and has the schematic's port
order, so it replaces the merged block in the run's cells as it is.

Each corner holds the filter at the code of one capacitance-only search run (`signoff sim
signoff/alabq.toml response --corner C --samples 0`). The replica is its own block and does
not see the filter's wiring, so the RC netlist is simulated at the same code. The decks are
the response, noise and intermod benches with the code held, the supply steady and the logic
in reset, under the model header and corner settings of that search run. The check fails when
the bandwidth moves more than 1% or the 600 MHz attenuation more than
0.3 dB between the netlists, when a figure of the RC netlist misses its row, or
when a figure is not read.

Run: make rc-check (scripts/rc_check.py) of 2026-12-21 at commit ac13b8f.

## Figures

C is the capacitance-only netlist that the sign-off simulates and RC the netlist with wiring
resistance. The differences are RC less C. The last column is Magic's capacitance-only
netlist before its fingers are merged, which has the RC netlist's devices without its
resistors, so it tells the wiring's share of a change from that of the merging.

| Corner | Code | Bandwidth C / RC (MHz) | Change (%) | Attenuation at 600 MHz C / RC (dB) | Change (dB) | Peaking C / RC (dB) | Gain at 20 MHz C / RC (dB) | IM3 C / RC (dBc) | Noise at 10 MHz C / RC (pA/rtHz) | Bandwidth, unmerged C (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 150.7 / 147.9 | -1.90 | 31.30 / 31.67 | 0.37 | 0.09 / 0.09 | -0.92 / -0.94 | -79.5 / -78.8 | 12.26 / 12.41 | 150.8 |
| ss_cold | 3 | 142.2 / 140.1 | -1.46 | 29.88 / 30.17 | 0.29 | 0.16 / 0.19 | -1.06 / -1.08 | -76.2 / -75.7 | 9.99 / n/a | 141.9 |
| ff_hot | 11 | 148.8 / 145.1 | -2.49 | 32.93 / 33.21 | 0.28 | 0.09 / 0.09 | -0.83 / -0.86 | -80.7 / -79.9 | 14.42 / 14.61 | 149.3 |

The rows on the RC netlist are those of the sign-off: bandwidth 138 to 162 MHz, attenuation
28 dB or more, peaking 1.0 dB or less, gain at 20 MHz within 1.5 dB, IM3 of two 40 uA tones
at 20 and 25 MHz -45 dBc or less, and input noise 15 pA/rtHz or less.

## Verdict

The check fails:

- ss_cold rc noise: ngspice in build/rc/runs/ss_cold/rc/noise failed (exit -15)
- tt: bandwidth moves -1.90% with wiring resistance, more than 1.0%
- tt: 600 MHz attenuation moves +0.37 dB with wiring resistance, more than 0.3 dB
- ss_cold: in_pa of the rc netlist was not read
- ss_cold: bandwidth moves -1.46% with wiring resistance, more than 1.0%
- ff_hot: bandwidth moves -2.49% with wiring resistance, more than 1.0%

## Series resistance

Each figure is the resistance of the net's wiring from its port, or for an internal net from
the named driver's pins tied together, to one group of terminals. Lumped ties the group's pins
together and is the series resistance that the group sees as a whole. Farthest is the largest
resistance to a single pin with the other pins open. Source and drain pins, MIM plates and
resistor ends are solved. Gate pins are listed apart, because their figure is mostly the
device's own gate poly, and body taps are left out.

| Block | Net | From | Worst group | Lumped (ohm) | Farthest pin (ohm) | Gates, lumped / farthest (ohm) |
|---|---|---|---|---|---|---|
| alabq_biquad | inp | port | nfet_01v8 source/drain, gate vgi | 15.25 | 97.7 (nfet_01v8_lvt source/drain, gate t3) | none |
| alabq_biquad | inn | port | nfet_01v8 source/drain, gate vgi | 15.21 | 97.7 (nfet_01v8_lvt source/drain, gate t3) | none |
| alabq_biquad | outp | port | pfet_01v8 source/drain, gate vgx | 2.62 | 33.1 (pfet_01v8 source/drain, gate vgx) | none |
| alabq_biquad | outn | port | pfet_01v8 source/drain, gate vgx | 2.60 | 33.0 (pfet_01v8 source/drain, gate vgx) | none |
| alabq_biquad | gp | pfet_01v8 source/drain, gate ibn_bq | nfet_01v8_lvt source/drain, gate gp | 13.09 | 25.5 (nfet_01v8_lvt source/drain, gate gp) | 163.8 / 1149 |
| alabq_biquad | gn | pfet_01v8 source/drain, gate ibn_bq | nfet_01v8_lvt source/drain, gate gn | 13.13 | 25.5 (nfet_01v8_lvt source/drain, gate gn) | 162.7 / 1146 |
| alabq_biquad | sop | res_high_po_1p41 end, other end vdd | pfet_01v8 source/drain, gate vgx | 8.01 | 210.2 (pfet_01v8 source/drain, gate vgx) | none |
| alabq_biquad | son | res_high_po_1p41 end, other end vdd | pfet_01v8 source/drain, gate vgx | 8.19 | 210.3 (pfet_01v8 source/drain, gate vgx) | none |
| alabq_ncap | inp | port | nfet_01v8_lvt source/drain, gate inn | 1.24 | 12.8 (nfet_01v8_lvt source/drain, gate inn) | 25.9 / 1122 |
| alabq_ncap | inn | port | nfet_01v8_lvt source/drain, gate inp | 1.21 | 12.8 (nfet_01v8_lvt source/drain, gate inp) | 25.9 / 1122 |
| alabq_ncap | sp | nfet_01v8_lvt source/drain, gate ibp_nc | nfet_01v8_lvt source/drain, gate t0 | 18.13 | 18.3 (nfet_01v8_lvt source/drain, gate t3) | none |
| alabq_ncap | sn | nfet_01v8_lvt source/drain, gate ibp_nc | nfet_01v8_lvt source/drain, gate t0 | 18.05 | 18.3 (nfet_01v8_lvt source/drain, gate t3) | none |

Every group of every net is printed by the run.

## Run time

CPU seconds of each corner, single-threaded runs.

| Corner | Search | C: AC, noise, tones | RC: AC, noise, tones | Unmerged C: AC |
|---|---|---|---|---|
| tt | 230 | 6, 4, 69 | 69, 304, 848 | 9 |
| ss_cold | 278 | 12, 6, 89 | 59, 2708, 840 | 15 |
| ff_hot | 185 | 6, 6, 93 | 59, 214, 825 | 12 |
