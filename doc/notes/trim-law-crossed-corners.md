# Trim law too narrow for the crossed corners

With the bank law 0.58 + 0.07 x code of nominal, the search ended at code 0 at ss, 1.62 V, 85 C
and the filter needed a code above 15 at ff, 1.98 V, -40 C. The locked corners sat at codes 1 (ss_cold)
and 12 (ff_hot), so mismatch alone could push ss_cold onto the end of the range.

Fix: every bank is now an array of equal MIM units, nfix fixed units plus 1, 2, 4 and 8 switched
ones. In the biquad's banks the unit is about 1.5 times the old LSB in area and four units are
fixed, so the range is wider at the same nominal. The negative-capacitance bank keeps twenty
smaller fixed units (see `slow-corner-attenuation.md`). The replica's bank follows the same law,
and its untrimmed share was raised (xcfix 0.45 pF, unit side 7.56 um) so that its codes spread
over the corners as the filter's do.

| Design | ss, 85 C | ss_cold | tt | ff_hot | ff, -40 C |
|---|---|---|---|---|---|
| code for 149 MHz, old law, schematic | below 0 | 0.2 | 5.5 | 12.2 | 14.3 |
| code for 149 MHz, final design, extracted core | 2.7 | 2.8 | 6.7 | 11.6 | 12.8 |
| code the search found, final design | 2 | 3 | 7 | 12 | 13 |

The first two rows are interpolated from AC runs of the filter at codes 0, 3, 6, 9, 12 and 15
(alabq_bias and alabq_filter, the bench source and load, seed 1, no mismatch), made on 2026-12-20
while the law was chosen. The last row comes from the response bench of `signoff run` (locked
corners) and of `make crossed` (the other two), both of 2026-12-21 at commit 8f3bdf0.
