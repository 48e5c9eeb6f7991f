# bias_ok detector

## Design

The detector node okn compares two currents that both depend on vbn alone. xk_n, one finger of
xm2, sinks a sixth of the core current. xk_d, a replica of xm1 built from two fingers of xm2,
runs over 48 kOhm (about 12 R). xk_m and xk_p mirror twice its current onto okn as the pull-up.
At a low current the drop across the replica's resistor is small and the pull-up wins, so okn is
high and bias_ok is low. As the current rises the drop grows, as it does across R in the core,
and above about 70% of the core's own settled current xk_n wins. The trip point is set by a
resistor ratio and by ratios of the core's own unit device, so it follows the core current over
process, supply, temperature and the resistor corner. The single long resistor stays within
about 1% of 12 times the four R units at every corner, so it needs no string of units.

Four details keep the edge in the right place:

- The replica mirror (xk_m, xk_p) uses low-threshold pfets. During a slow supply ramp the
  replica then keeps its headroom while the core is still short of it. With regular pfets the
  replica starved first, and bias_ok rose at 47 to 50% of the final current at the fast, hot
  corners.
- xk_k pulls the mirror gate kdp down while the start-up kick is high. kdp starts at vdd, and the
  replica's small current cannot pull it down before xk_n discharges okn. Without xk_k the
  start_ok_us figure was void at every corner because bias_ok rose early, and a slow ramp at
  ss_cold_plow gave a pulse on bias_ok at 2% of the current.
- While okn is high, xk_sh shorts 2.6 kOhm of the replica's resistor (xk_rh), so bias_ok rises
  3 to 6% of the current above the point where it falls. The noiseless runs below give a single
  edge without it as well. It is there as margin against supply noise while the current crosses
  the trip point slowly.
- The 50 fF capacitor from okn to vdd is kept, so okn follows a fast supply ramp and bias_ok stays
  low while no pfet conducts yet.

The detector draws 4.2 uA at tt (1.35 uA in the replica, 2.8 uA in the pull-up) against about
0.9 uA before. The supply current of the bias rises by 2.5 to 4.7 uA over the corners. The core
currents, vicm and every output are unchanged, and start_us moves by 0.012 us or less.

## The fault it replaces

The old pull-up was a long pfet with its gate at vss, a fixed 0.9 uA at tt. Its current grows
with supply, fast process and cold, while the core current is set by R and temperature. At ff,
1.98 V and -40 C it exceeded xk_n's 1/15 of the 21 uA core current. okn stayed near 1.43 V and
bias_ok never rose, so the calibration search never started and the whole channel stayed at trim
code 8. The old trip point ranged from 46% to 90% of the settled current over the corners below.

## Verification

The startup testbench prints the figures below. Each has its own row in signoff/alabq.toml.

| Figure | Run | Meaning | Row |
|---|---|---|---|
| start_us | 1, 2 | core current above 10 uA, from the end of the ramp | bias_startup, at most 5 us |
| start_ok_us | 1, 2 | bias_ok high and staying high, from the end of the ramp; not printed if bias_ok is high while the current is below half its settled value | bias_ok_startup, at most 5 us |
| trip_pct | 3 | core current at which bias_ok rises, in % of its settled value | bias_ok_trip, 55 to 90% |

Run 3 pushes a current into the core resistor that falls from 30 uA to 0 over 15 us, so the core
current rises slowly through the trip point. The source reaches the resistor node by its
hierarchical name (xbias.src). Once the bias is drawn, you must label src in the layout, or run
3 loses its node.

## Results

The locked corners were run with `signoff sim signoff/alabq.toml startup --corner NAME
--samples 0`. The other corners were run the same way from a configuration that includes
signoff/alabq.toml and adds them as listed. All runs were made on the schematic on 2026-12-20.
"Before" is the previous detector with the same run 3, and "none" marks a figure that was not
printed because bias_ok never rose.

| Corner | Process, vdd, temp, res and cap | start_us | start_ok_us | trip_pct | start_ok_us before | trip_pct before | Supply, uA, before and after |
|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 0.202 | 0.370 | 70.7 | 0.429 | 80.0 | 152.1, 155.3 |
| ss_cold | ss, 1.62 V, -40 C, high | 0.467 | 0.652 | 76.0 | 0.691 | 74.2 | 110.0, 112.5 |
| ff_hot | ff, 1.98 V, 85 C, low | 0.101 | 0.254 | 68.3 | 0.310 | 84.0 | 206.5, 210.7 |
| ss_hot | ss, 1.62 V, 85 C, high | 0.281 | 0.436 | 70.7 | 0.426 | 51.0 | 144.0, 147.3 |
| ff_cold | ff, 1.98 V, -40 C, low | 0.122 | 0.299 | 71.6 | none | none | 160.6, 163.7 |
| ff_lowv_hot | ff, 1.62 V, 85 C, low | 0.184 | 0.322 | 69.5 | 0.301 | 45.7 | 196.2, 200.8 |
| sf | sf, 1.8 V, 27 C | 0.230 | 0.385 | 70.0 | 0.412 | 71.0 | 151.5, 154.9 |
| fs | fs, 1.8 V, 27 C | 0.185 | 0.364 | 71.6 | 0.474 | 89.7 | 152.6, 155.8 |
| ss_cold_plow | ss, 1.62 V, -40 C, low | 0.404 | 0.559 | 74.5 | 0.539 | 53.4 | 150.4, 154.0 |
| ff_hot_phigh | ff, 1.98 V, 85 C, high | 0.125 | 0.315 | 69.7 | none | none | 150.9, 153.4 |

With `--samples 5` at tt, trip_pct spans 65.7 to 72.8% over the nominal run and five mismatch
samples (sigma 2.9 points), and start_ok_us spans 0.353 to 0.378 us. The mirror was lengthened
to L = 4 for this reason. At L = 2 the same samples gave a sigma of 4.2 points.

A 50 us supply ramp, run from the same decks with the ramp lengthened, gives one rising edge at
every corner, at 66 to 98% of the final current. The fast, hot corners trip lowest, at a vdd of
1.15 to 1.18 V, where the core itself is still short of headroom. The old detector rose at 10 to 18% of
the current at those corners, and at ff_cold and ff_hot_phigh it fell again as vdd approached
1.98 V.

The whole channel (`signoff sim ... channel`) now calibrates at ff_cold to code 14, with
cal_done 1.98 us after the supply ramp and a tone gain of -0.78 dB. With the old detector
cal_done never rose there and the code stayed at 8. At tt the channel gives code 6 and
-0.951 dB, as in the sign-off run of the same date.
