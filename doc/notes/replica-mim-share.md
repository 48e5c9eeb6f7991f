# Replica tracking across the MIM corner

Two crossed-corner misses come from one cause: the replica's search does not follow the
filter's bandwidth across the passive corners. At ss, 1.62 V, 85 C (resistors and capacitors
high) the search ends one code fast (code 2, 156 MHz, 27.99 dB at 600 MHz), and at ss, 1.62 V,
-40 C with resistors and capacitors low it ends two codes slow (code 12, 137.6 MHz).

## Cause

The kit's passive corners move the MIM capacitance and the res_high_po resistance together. A
single 7.56 um MIM unit reads 118.9 fF at tt, 135.9 fF with capacitors high and 103.2 fF with
them low, a ratio of 1.32 between the two, and a 1 kOhm res_high_po unit reads 998.8, 1100.4
(ss_cold) and 831.0 Ohm (ss_cold_rc_low). Every transconductance follows 1/R through the bias
(the common-gate gm rises 1.31 times from ss_cold to ss_cold_rc_low, the replica pair's 1.31
times), so both the filter and the replica speed up with 1/(RC). The replica's capacitance is
all MIM, and its integration rate at code 8 rises 1.75 times between the two corners, as
1/(RC) does. The filter's untrimmed share is partly device capacitance (common-gate Cgs,
junctions) and the mixer's 1 pF, which do not move with the MIM corner, so its bandwidth
rises only about 1.54 times. The replica therefore asks for about two codes more than the
filter needs at the low corner.

| Corner | Filter code for 149 MHz | Replica's threshold crossing | Code found |
|---|---|---|---|
| ss_hot | 2.56 | 2.65 | 2 |
| ss_cold | 2.64 | 3.30 | 3 |
| ff_hot | 11.34 | 12.66 | 12 |
| ss_cold_rc_low | 10.04 | 12.48 | 12 |

A search that rounds should cross at the filter's code plus one half. The filter column is
interpolated from the AC response at every code and the replica column from its end voltage at
every code, both from the model bench (`signoff sim`, samples 0): ss_hot and ss_cold_rc_low on
the first drawn core at commit 7a0fcd2 with scripts/crossed.toml, ss_cold and ff_hot on the
redrawn core of the same day.

A bench copy with the mixer's 1 kOhm drawn as res_high_po (so that it moves with the corner)
left the low corner further off (filter code 9.64, crossing 12.48), so the source resistance is
not the cause.

## Fix

The replica's fixed share (a 0.45 pF MIM capacitor and four bank units on each bank) is now a
gate capacitor of about 0.8 pF (nfet_01v8_lvt, 4 um long, 27 um wide, its gate on the bank)
and one bank unit, which keeps the total at tt within 2% and the trim law's shape. Between
ss_cold and ss_cold_rc_low the replica's rate at code 8 now rises 1.57 times against 1.75
before, close to the filter's 1.54 (a study deck of the replica alone, `signoff sim` on a copy).
On the first drawn core and the model bench at five corners, the spread of (crossing minus the
filter's code) fell from 0.21 to 2.61 codes to -0.10 to 1.24 codes.

On the second drawing of the symmetric core, with `signoff sim ... response --samples 0` on
2026-12-21 (the locked corners with signoff/alabq.toml, the crossed ones with
scripts/crossed.toml):

| Corner | Code before | Bandwidth before (MHz) | Code now | Bandwidth now (MHz) | Attenuation at 600 MHz now (dB) |
|---|---|---|---|---|---|
| tt | 7 | 144.3 | 6 | 151.9 | 31.14 |
| ss_cold | 3 | 143.7 | 3 | 143.7 | 29.75 |
| ff_hot | 12 | 143.9 | 11 | 150.1 | 32.70 |
| ss_hot | 2 | 155.5 (first core) | 3 | 141.7 | 29.33 |
| ss_cold_rc_low | 12 | 137.6 (first core) | 10 | 147.0 | 32.18 |

The tt search now lands one code lower, which also recentres the 20 mismatch samples: before
the change they spread from 138.5 to 157.4 MHz on this core (codes 6 to 8), and after it from
142.8 to 155.6 MHz (codes 6 and 7), from `signoff sim signoff/alabq.toml response --corner tt
--samples 20`.

A first try with a gate capacitor of twice the area in place of the 0.45 pF MIM alone (the
four MIM units kept) took the replica's rate at tt 39% down, far off the filter's codes, and
was only a measurement of the gate capacitance (about 7.5 fF/um2).
