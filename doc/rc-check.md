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

Run: make rc-check (scripts/rc_check.py) of 2026-12-21 at commit 69faef2.

## Figures

C is the capacitance-only netlist that the sign-off simulates and RC the netlist with wiring
resistance. The differences are RC less C. The last column is Magic's capacitance-only
netlist before its fingers are merged, which has the RC netlist's devices without its
resistors, so it tells the wiring's share of a change from that of the merging.

| Corner | Code | Bandwidth C / RC (MHz) | Change (%) | Attenuation at 600 MHz C / RC (dB) | Change (dB) | Peaking C / RC (dB) | Gain at 20 MHz C / RC (dB) | IM3 C / RC (dBc) | Noise at 10 MHz C / RC (pA/rtHz) | Bandwidth, unmerged C (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 145.7 / 139.0 | -4.59 | 32.33 / 32.56 | 0.23 | 0.09 / 0.09 | -0.92 / -0.97 | -79.5 / -78.7 | 12.27 / 12.45 | 145.9 |
| ss_cold | 3 | 145.0 / 140.5 | -3.12 | 29.72 / 30.23 | 0.51 | 0.20 / 0.20 | -1.05 / -1.10 | -76.9 / -76.2 | 9.99 / 10.12 | 144.8 |
| ff_hot | 12 | 145.0 / 135.6 | -6.50 | 33.55 / 33.40 | -0.14 | 0.09 / 0.10 | -0.83 / -0.90 | -80.7 / -79.8 | 14.43 / 14.66 | 145.4 |

The rows on the RC netlist are those of the sign-off: bandwidth 138 to 162 MHz, attenuation
28 dB or more, peaking 1.0 dB or less, gain at 20 MHz within 1.5 dB, IM3 of two 40 uA tones
at 20 and 25 MHz -45 dBc or less, and input noise 15 pA/rtHz or less.

## Verdict

The check fails:

- tt: bandwidth moves -4.59% with wiring resistance, more than 1.0%
- ss_cold: bandwidth moves -3.12% with wiring resistance, more than 1.0%
- ss_cold: 600 MHz attenuation moves +0.51 dB with wiring resistance, more than 0.3 dB
- ff_hot: bw_mhz 135.6 on the RC netlist is outside 138.0 to 162.0
- ff_hot: bandwidth moves -6.50% with wiring resistance, more than 1.0%

## Series resistance

Each figure is the resistance of the net's wiring from its port, or for an internal net from
the named driver's pins tied together, to one group of terminals. Lumped ties the group's pins
together and is the series resistance that the group sees as a whole. Farthest is the largest
resistance to a single pin with the other pins open. Source and drain pins, MIM plates and
resistor ends are solved. Gate pins are listed apart, because their figure is mostly the
device's own gate poly, and body taps are left out.

| Block | Net | From | Worst group | Lumped (ohm) | Farthest pin (ohm) | Gates, lumped / farthest (ohm) |
|---|---|---|---|---|---|---|
| alabq_biquad | inp | port | nfet_01v8 source/drain, gate vgi | 12.28 | 46.5 (nfet_01v8 source/drain, gate vgi) | none |
| alabq_biquad | inn | port | nfet_01v8 source/drain, gate vgi | 12.26 | 46.5 (nfet_01v8 source/drain, gate vgi) | none |
| alabq_biquad | outp | port | nfet_01v8_lvt source/drain, gate gp | 2.55 | 31.9 (pfet_01v8 source/drain, gate vgx) | none |
| alabq_biquad | outn | port | nfet_01v8_lvt source/drain, gate gn | 2.54 | 31.8 (pfet_01v8 source/drain, gate vgx) | none |
| alabq_biquad | gp | pfet_01v8 source/drain, gate ibn_bq | nfet_01v8_lvt source/drain, gate gp | 13.29 | 26.1 (nfet_01v8_lvt source/drain, gate gp) | 164.7 / 1151 |
| alabq_biquad | gn | pfet_01v8 source/drain, gate ibn_bq | nfet_01v8_lvt source/drain, gate gn | 13.32 | 26.1 (nfet_01v8_lvt source/drain, gate gn) | 161.9 / 1146 |
| alabq_biquad | sop | res_high_po_1p41 end, other end vdd | pfet_01v8 source/drain, gate vgx | 6.01 | 207.0 (pfet_01v8 source/drain, gate vgx) | none |
| alabq_biquad | son | res_high_po_1p41 end, other end vdd | pfet_01v8 source/drain, gate vgx | 6.27 | 207.3 (pfet_01v8 source/drain, gate vgx) | none |
| alabq_ncap | inp | port | nfet_01v8_lvt source/drain, gate inn | 1.29 | 13.4 (nfet_01v8_lvt source/drain, gate inn) | 25.2 / 1121 |
| alabq_ncap | inn | port | nfet_01v8_lvt source/drain, gate inp | 1.19 | 13.3 (nfet_01v8_lvt source/drain, gate inp) | 26.4 / 1123 |
| alabq_ncap | sp | nfet_01v8_lvt source/drain, gate ibp_nc | nfet_01v8_lvt source/drain, gate t0 | 21.31 | 22.9 (nfet_01v8_lvt source/drain, gate t3) | none |
| alabq_ncap | sn | nfet_01v8_lvt source/drain, gate ibp_nc | nfet_01v8_lvt source/drain, gate t0 | 20.63 | 22.2 (nfet_01v8_lvt source/drain, gate t3) | none |

Every group of every net is printed by the run.

## Run time

CPU seconds of each corner, single-threaded runs.

| Corner | Search | C: AC, noise, tones | RC: AC, noise, tones | Unmerged C: AC |
|---|---|---|---|---|
| tt | 230 | 2, 2, 27 | 22, 19, 546 | 4 |
| ss_cold | 307 | 3, 3, 27 | 25, 87, 546 | 5 |
| ff_hot | 218 | 2, 2, 26 | 17, 16, 335 | 4 |
