# Mixer source range

Every row's figure at tt with the calibrated code, for each mixer source resistance (across
the inputs) and capacitance (each input to ground). Written by `make source-range` on
2026-12-21 at commit 8f3bdf0 (signoff sim signoff/alabq.toml source --corner tt).

| Rs (ohm) | Cs (pF) | bw (MHz) | att. 600 MHz (dB) | peaking (dB) | gain 20 MHz (dB) | noise (pA/rtHz) | kick (%) | IM3 (dBc) | misses |
|---|---|---|---|---|---|---|---|---|---|
| 500 | 0.5 | 139 | 31.5 | 0.141 | -1.63 | 13.6 | 0.00171 | -79.3 | gain20_db |
| 500 | 1 | 137 | 31.8 | 0.136 | -1.63 | 13.6 | 0.00157 | -79.3 | bw_mhz, gain20_db |
| 500 | 2 | 133 | 32.5 | 0.126 | -1.62 | 13.6 | 0.00133 | -79.2 | bw_mhz, gain20_db |
| 1000 | 0.5 | 149 | 32.2 | 0.0937 | -0.926 | 12.3 | 0.00208 | -79.7 | none |
| 1000 | 1 | 146 | 32.5 | 0.0881 | -0.92 | 12.3 | 0.0019 | -79.6 | none |
| 1000 | 2 | 141 | 33.2 | 0.0769 | -0.909 | 12.3 | 0.00159 | -79.4 | none |
| 2000 | 0.5 | 153 | 32.5 | 0.491 | -0.55 | 11.9 | 0.00232 | -79.9 | none |
| 2000 | 1 | 150 | 32.9 | 0.503 | -0.544 | 11.9 | 0.00212 | -79.8 | none |
| 2000 | 2 | 145 | 33.5 | 0.53 | -0.532 | 11.9 | 0.00178 | -79.5 | none |
| 4000 | 0.5 | 154 | 32.7 | 0.846 | -0.356 | 11.7 | 0.00248 | -80 | none |
| 4000 | 1 | 151 | 33 | 0.853 | -0.35 | 11.7 | 0.00228 | -79.9 | none |
| 4000 | 2 | 146 | 33.7 | 0.858 | -0.337 | 11.7 | 0.0019 | -79.6 | none |
