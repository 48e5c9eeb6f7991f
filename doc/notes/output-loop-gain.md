# Output common-mode loop gain

## Design

The output loop senses the mean of outp and outn through two 47 kOhm resistors, compares it
with vocm in alabq_cmfb, and drives vgo, the gate of the biquad's loop sink xnc. xnc's current is
folded through xpb and xpbo and taken from the output source diode xpdo, so a higher vgo lowers
the 35 output sources. From vgo to the output common mode the biquad gives about 6 dB, with a
pole near 2.5 MHz set by the 4.5 pF of source gates on vgx.

The first amplifier had a diode load, so its own gain was near 1 and the loop had 4 to 6 dB.
The 500 Ohm load to vocm, not the loop, then held the outputs, and the output sources and the
common-gate devices differed by 7 to 11 uA per side. alabq_cmfb is now a folded single stage
with a mirror load, and its output node is ctl itself.

| Device | Size | Reason |
|---|---|---|
| xm1, xm2 (error pair) | lvt 80/2 um, 5 uA each | 160 um2 each; weak inversion gives the most gm per uA |
| xt (tail) | lvt 8/2 um, 10 uA | a low current keeps gm, and so the compensation capacitor, small |
| xpf1, xpf2 (fold sources) | 32/3 um, 7.5 uA | long and at low overdrive, so xnf stays saturated at ss_cold; their mismatch reaches the input at about 0.7 of the pair's gm |
| xnm1, xnm2 (mirror) | 1/8 um, 2.5 uA | high overdrive: their mismatch reaches the input at a tenth |
| xrm | 35 um of res_high_po, about 32 kOhm | lifts d1 to the level of ctl (see Offset) |
| xrz, xcc | about 6.4 kOhm, 9.8 pF MIM | dominant pole on ctl; the zero near 2.5 MHz cancels the vgx pole |

ctl is a high-impedance node and must drive a gate only.

## Gain and margin

DC loop gain is |T| at 10 Hz, which the cmfb bench now reaches (the sweep used to start at
1 kHz). The dominant pole is near 20 kHz and the crossing near 2.7 MHz.

| Corner | Loop gain, vocm 1.0 / 1.1 V (dB) | Output loop margin (deg) | Input loop margin (deg) |
|---|---|---|---|
| tt | 41.4 / 41.1 | 74.8 / 74.9 | 63.9 / 63.6 |
| ss_cold | 41.3 / 40.7 | 78.7 / 79.7 | 67.9 / 68.1 |
| ff_hot | 40.6 / 40.5 | 72.9 / 72.7 | 64.8 / 64.6 |
| crossed corners, least | 35.4 (ss_hot_rc_low, 1.1 V) | 66.3 (ff_cold) | 60.0 (ff_cold, 1.1 V) |

The least loop gain of the crossed corners is at ss, 1.62 V, 85 C with low resistors and
capacitors, where the loop used to run out of range and the bench found no margin.

## Offset

With 41 dB of gain the common-mode current into the 500 Ohm load is set by the loop's offset,
2 uA per mV. The first cut put the mirror diode straight on d1, which sat 77 mV below ctl. The
pair's DIBL turned that step into 0.9 mV of offset (1.7 uA at tt with no mismatch). xrm lifts d1
to within 13 mV of ctl at the three corners, which leaves 0.1 to 0.5 uA there.

Over the 20 fixed-seed mismatch samples at tt the common-mode current spreads with a sigma of
about 1.25 uA, that is 0.6 mV of offset, and reaches 2.7 uA at most against the 5 uA of the row
`cmfb_load_current_mismatch`. The figure `cmfb.cm_current_ua` is the mean of the two sides,
because the rest of each side's current is the filter's own differential offset, which no
common-mode loop can remove. With it the larger side reaches 5.15 uA in one sample
(`cmfb.load_max_ua`, printed without a row).

Note that the offset still depends on the level of ctl. If xnc is widened, vgo falls and the
pair's drains part again: with xnc at 6/3 um the schematic gave 5.2 uA at ss_hot_rc_low, so
xrm must then be shortened to match.

## Loop sink headroom at ss_hot_rc_low

The loop now holds the outputs within 0.5 mV of vocm at every corner, and at ss, 1.62 V, 85 C
with low resistors and capacitors that asks more of xnc than before. Its Vds - Vdsat is
-16.4 mV at vocm 1.0 V (it was 4.7 mV with the old loop, whose outputs sat off vocm), so xnc runs
in triode there. The loop still has 36 dB and 83 degrees at that corner. Widening xnc to 6/3 um
gave 143 mV of margin and a least headroom of 66 mV there (schematic run). The input
amplifier's larger fold source keeps 37 to 41 mV at ss_hot_rc_low and ff_lowv_hot with vocm at
1.1 V, the least of the other crossed figures. xnc belongs to the
drawn biquad, so the change waited for the layout.

Fix: xnc is now two 3 um fingers (6/3 um) in the schematic and the drawing. Its lower gate
moved ctl down and the load current up (3.6 uA at tt, 5.5 uA at ff_hot with the 32 kOhm xrm),
which shortening xrm could not undo (0.05 uA per um of length). The mirror load xnm1 and xnm2
went from 1 to 2 um wide instead, which lowers m1 and d1 with ctl: the load current is back to
0.29, 0.22 and 0.81 uA at tt, ss_cold and ff_hot and 3.4 uA or less over the 20 samples, and the
sink keeps 70 mV at ss_hot_rc_low. The output loop's margin fell to 57.7 degrees at ff_hot.
Figures from the clean-clone sign-off at 8be5c94 and `make crossed` at the same commit.

## Runs

Three corners: `signoff sim signoff/alabq.toml cmfb --corner C --samples 0` and the same for
headroom, at commit a1d4af7 on 2026-12-21. Mismatch: `signoff sim -j 2 signoff/alabq.toml cmfb
--corner tt --samples 20`, same commit. Crossed corners: `CORNERS="..." BENCHES="cmfb headroom"
JOBS=1 sh scripts/crossed.sh`, same commit. The xnc trial was `signoff sim scripts/crossed.toml
headroom cmfb --corner ss_hot_rc_low --schematic` on a copy with xnc at 6/3 um. The DIBL figure
is from the first cut of the amplifier at commit 3d45349.
