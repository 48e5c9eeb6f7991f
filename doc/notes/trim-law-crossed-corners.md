# Trim law too narrow for the crossed corners

With the bank law 0.58 + 0.07 x code of nominal, the search ended at code 0 at ss, 1.62 V, 85 C
and the filter needed a code above 15 at ff, 1.98 V, -40 C. The locked corners sat at codes 1 (ss_cold)
and 12 (ff_hot), so mismatch alone could push ss_cold onto the end of the range.

Fix: every bank is now an array of equal MIM units, nfix fixed units plus 1, 2, 4 and 8 switched
ones. The unit is 1.3 times the old LSB and four units are fixed, so the range is about 1.3 times
wider at the same nominal. The negative-capacitance bank keeps nine fixed units (see
`slow-corner-attenuation.md`). The replica's bank follows the same law, and its untrimmed share
was raised (xcfix 0.45 pF, unit side 7.56 um) so that its codes spread over the corners as the
filter's do.

| Design | ss, 85 C | ss_cold | tt | ff_hot | ff, -40 C |
|---|---|---|---|---|---|
| code for 149 MHz, old law | below 0 | 0.2 | 5.5 | 12.2 | 14.3 |
| code for 149 MHz, new law and ncap | 3.0 | 3.4 | 7.6 | 12.8 | 14.2 |

The codes are interpolated from AC runs of the schematic filter at codes 0, 3, 6, 9, 12 and 15
(alabq_bias and alabq_filter, the bench source and load, seed 1, no mismatch), made on 2026-12-20
while the law was chosen. The calibrated codes of the sign-off run are in the README.
