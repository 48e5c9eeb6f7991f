# Model records

The real-number model (model/alabq_channel.sv) with the parameters that the model bench
fitted at each corner, held at the code that the model's own search found. Written by
`make model-records` (signoff run signoff/alabq.toml in the clean-clone .ci/run of 2026-12-21 at commit 8be5c94). These are records on the model, outside the sign-off.

## Tone sweep

Tones of 4 uA from 1 MHz to 2 GHz, 12 at a time, at a 20 ps step. The transistor column is the extracted core's AC response at the same code, from the same run of the model bench.

| Corner | Code | Gain at 20 MHz (dB) | -3 dB (MHz) | Attenuation at 600 MHz, model (dB) | Same, transistors (dB) | Gain at 2 GHz, model (dB) | Same, transistors (dB) |
|---|---|---|---|---|---|---|---|
| tt | 6 | -0.92 | 148.9 | 26.1 | 31.3 | -48.1 | -35.6 |
| ss_cold | 3 | -1.04 | 142.2 | 27.3 | 29.9 | -49.4 | -34.0 |
| ff_hot | 11 | -0.84 | 148.2 | 25.7 | 32.9 | -47.6 | -37.8 |

The model is held to the transistors on its bandwidth alone. Above the band its second-order
roll-off falls more slowly than the transistors', whose negative capacitance steepens the
edge, so the model gives less attenuation at 600 MHz. Above about 1 GHz the transistors'
response flattens, because the common-gate devices couple the input straight to the output,
and the model falls below it. Use the model for the band and its edge, and the transistor
figures for out-of-band rejection.

## Blocker compression

A 4 uA tone at 20 MHz with a blocker whose amplitude rises from 10 uA to 5 mA (peak, differential). The 1 dB point is the blocker amplitude at which the 20 MHz gain has fallen 1 dB. The model's third-order term and its 650 uA output limit act on the filtered current, so a blocker above the band compresses the channel only as far as the filter passes it. The limit is the output sources' bias, not a fit. These points are the model's claim, not the circuit's. On the transistors a large blocker also lowers the common-gate devices' mean current and the input common mode, which the model does not have, so the circuit's own figures are the ones to design with: the blocker bench's drops at 3 mA of 600 MHz and 0.5 mA of 100 MHz in the datasheet, and the 1 dB points that `make blocker-records` writes to blocker-records.md.

| Corner | Blocker (MHz) | 1 dB compression, blocker peak (mA) |
|---|---|---|
| tt | 100 | 0.776 |
| tt | 600 | not reached up to 5 |
| ss_cold | 100 | 0.528 |
| ss_cold | 600 | not reached up to 5 |
| ff_hot | 100 | 0.787 |
| ff_hot | 600 | not reached up to 5 |

![Tone sweep](model_sweep.png)

![Compression](model_compression.png)
