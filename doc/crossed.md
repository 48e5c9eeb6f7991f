# Crossed corners

These figures come from make crossed (signoff sim scripts/crossed.toml) of 2026-12-21 at commit 8f3bdf0. The biquad and the negative capacitance are
simulated from their extracted layout and the other blocks from their schematics, as in the
sign-off. Each row is one corner at one vocm. A figure in bold misses the specification's
limit for that figure, and 'none' means that the bench gave no value there. The code column
is held to 1 to 14 here, which keeps the search off the ends of the trim range, and the
headroom to 0 mV or more; the sign-off holds the locked corners to 2 to 13 and 50 mV.

| corner | vocm (V) | start-up (us) | bias_ok (us) | least Re(Y) (uS) | kick (%) | CM margin (deg) | headroom (mV) | code | bw (MHz) | att. 600 MHz (dB) | peaking (dB) | gain 20 MHz (dB) | noise (pA/rtHz) | IM3 (dBc) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 1.0 | 0.2807 | 0.4356 | 899.1 | 0.01349 | 74.3 | 77.13 | 2 | 155.5 | **27.99** | 0.09539 | -1.105 | 12.75 | -75.62 |
| ss_hot | 1.1 |  |  | 931.9 | 0.01552 | 72.14 | 68.36 | 2 | 157 | 28.04 | 0.1051 | -1.198 |  | -64.33 |
| ff_cold | 1.0 | 0.1223 | 0.2988 | 1386 | 0.002845 | 73.43 | 94.67 | 13 | 147.3 | 34.34 | 0.0787 | -0.782 | 11.64 | -82.07 |
| ff_cold | 1.1 |  |  | 1446 | 0.003701 | 68.44 | 100.6 | 13 | 152.6 | 33.87 | 0.06945 | -0.7499 |  | -86.8 |
| ff_lowv_hot | 1.0 | 0.1845 | 0.3224 | 1215 | 0.002308 | 74.86 | 44.27 | 11 | 144.3 | 33.34 | 0.09537 | -0.9318 | 14.32 | -77.78 |
| ff_lowv_hot | 1.1 |  |  | 1283 | 0.003977 | 76.57 | 39.39 | 11 | 146 | 33.74 | 0.09857 | -1.156 |  | -64.16 |
| sf | 1.0 | 0.2299 | 0.3849 | 1134 | 0.002933 | 67.97 | 92.44 | 7 | 150 | 32.12 | 0.09037 | -0.9116 | 12.42 | -81.01 |
| sf | 1.1 |  |  | 1170 | 0.003185 | 66.42 | 97.82 | 7 | 154.1 | 31.85 | 0.08425 | -0.8857 |  | -85.18 |
| fs | 1.0 | 0.1851 | 0.3644 | 1088 | 0.001999 | 75.77 | 79.36 | 7 | 142.9 | 32.66 | 0.08653 | -0.9273 | 12.18 | -77.92 |
| fs | 1.1 |  |  | 1121 | 0.002658 | 70.84 | 83.92 | 7 | 147.6 | 32.44 | 0.08638 | -0.8988 |  | -83.25 |
| ss_cold_rc_low | 1.0 | 0.4036 | 0.5586 | 1005 | 0.002049 | 80.16 | 63.58 | 12 | **137.6** | 33.88 | 0.09115 | -0.8713 | 11.16 | -78.82 |
| ss_cold_rc_low | 1.1 |  |  | 1052 | 0.002846 | 75.13 | 70.75 | 12 | 141.8 | 33.36 | 0.08329 | -0.8504 |  | -82.91 |
| ss_hot_rc_low | 1.0 | 0.2371 | 0.3707 | 1138 | 0.00205 | none | 4.702 | 11 | 141.6 | 32.66 | 0.09708 | -0.9489 | 14.2 | -75.73 |
| ss_hot_rc_low | 1.1 |  |  | 1206 | 0.001918 |  | 14.52 | 11 | 143.1 | 33 | 0.1005 | -1.201 |  | -64.11 |
| ff_hot_rc_high | 1.0 | 0.1254 | 0.3154 | 1056 | 0.009805 | 71.93 | 88.46 | 3 | 153.9 | 29.15 | 0.09695 | -1.016 | 13.01 | -79.67 |
| ff_hot_rc_high | 1.1 |  |  | 1084 | 0.009059 | 69.84 | 94.31 | 3 | 158.1 | 28.88 | 0.09293 | -0.9856 |  | -83.81 |
| ff_cold_rc_high | 1.0 | 0.1481 | 0.3664 | 1089 | 0.004841 | 74.75 | 92.85 | 4 | 150.2 | 30.47 | 0.09177 | -0.97 | 10.38 | -79.62 |
| ff_cold_rc_high | 1.1 |  |  | 1130 | 0.003362 | 70.2 | 103.8 | 4 | 154.9 | 30.02 | 0.08774 | -0.9336 |  | -83.66 |
| ff_lowv_hot_rc_high | 1.0 | 0.2233 | 0.3883 | 945.6 | 0.01277 | 72.42 | 91.66 | 2 | 157.3 | 28.04 | 0.09933 | -1.101 | 12.84 | -76.98 |
| ff_lowv_hot_rc_high | 1.1 |  |  | 982.6 | 0.0139 | 71.54 | 69.42 | 2 | 158.8 | 28.09 | 0.1092 | -1.193 |  | -64.38 |

## Misses

- ss_hot at vocm 1.0: att. 600 MHz (dB) 27.99
- ss_cold_rc_low at vocm 1.0: bw (MHz) 137.6
- ss_hot_rc_low at vocm 1.0: CM margin (deg) none
