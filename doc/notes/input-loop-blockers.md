# Input common mode under large blockers

With the trim code held, a large differential blocker at the inputs pulled the input common
mode down by 0.2 V or more, and the input loop ran out of range. The input common-mode
amplifier's tail and the negative-capacitance tails left saturation.

## Cause

The common-gate devices' mean current falls under a large swing. Their gates follow the
cross-coupled diodes, whose mean current is fixed at 100 uA, so the mean gate-source voltage of
both falls. The output loop then lowers the output sources to hold the outputs at vocm, and the
inputs receive less current. To keep the inputs at their level the input sinks must give up
most of their 400 uA, and under the largest blockers the negative-capacitance tails alone
(334 uA each) draw more than the common-gate devices bring.

The old amplifier could do neither. Its diode load gave the loop 12 dB of DC gain, so the sinks
fell only as far as the inputs fell, and its diode current could not go below 16 uA (sinks near
190 uA). Before the output loop had gain, the outputs also rose by 60 to
80 mV under the blocker.

## Fix

alabq_cmfb_in keeps the diode path, which sets the loop's speed, and adds a slow integrating
path in parallel:

- A small amplifier (2 uA tail) integrates the input error on a 2 pF MIM capacitor. Its sensing
  side is twice as wide, so it balances about 30 mV below vicm, where the diode path held the
  inputs before. The DC input common mode stays within 11 mV of its old value.
- xinj takes up to 40 uA from the diode path's fold node. xlim sets that limit, so the diode
  keeps a few uA. Without the limit ctl fell to 0.1 V and pulled the pair and its tail out of
  saturation.
- Once xinj is at its limit, the integrator turns on two lvt pfet sources of up to about
  250 uA into the inputs. A threshold stacked under their driver keeps them near 6 uA at rest
  at ff_hot (0.1 uA at tt), and the noise at ff_hot reads 14.58 pA/rtHz against 14.5 before.

The fold source rose from 56 to 75 uA to give xinj its range.

## Result

Blocker current from inn to inp, 1 kOhm and 1 pF per input as the source, code 7 at tt, 3 at
ss_cold and 12 at ff_hot, vocm 1.0 V. Mean over the last 200 ns of a 2.5 us transient (5 us at
ss_cold, where the integrator takes longer to reach the input sources). "Tail" is the input
amplifier's tail node, which sits at 0.21 V at rest at tt.

| Corner, blocker | Input CM before / after (V) | vgi before / after (V) | Tail before / after (V) | Output CM before / after (V) |
|---|---|---|---|---|
| tt, at rest | 0.719 / 0.721 | 1.013 / 1.013 | 0.208 / 0.208 | 1.005 / 1.000 |
| tt, 0.5 mA at 100 MHz | 0.522 / 0.711 | 0.893 / 0.825 | 0.185 / 0.203 | 1.066 / 1.002 |
| tt, 3 mA at 600 MHz | 0.496 / 0.711 | 0.892 / 0.827 | 0.185 / 0.203 | 1.075 / 1.001 |
| ss_cold, 0.5 mA at 100 MHz | 0.535 / 0.727 | 0.853 / 0.772 | 0.157 / 0.169 | 1.064 / 1.001 |
| ss_cold, 3 mA at 600 MHz | 0.306 / 0.727 | 0.853 / 0.772 | 0.157 / 0.169 | 1.083 / 1.001 |
| ff_hot, 0.5 mA at 100 MHz | 0.524 / 0.707 | 0.960 / 0.892 | 0.215 / 0.238 | 1.062 / 1.002 |
| ff_hot, 3 mA at 600 MHz | 0.529 / 0.708 | 0.961 / 0.901 | 0.215 / 0.239 | 1.058 / 1.001 |

At rest ss_cold sits at 0.741 V (0.730 before) and ff_hot at 0.714 V (0.716 before). The
integrating path lowers the input loop's margin from 71 to 64 degrees at tt.

## Runs

Transients with `signoff sim` on exploration decks made from the cmfb bench's fixture (the
filter of circuits/filter.sp with alabq_bias, the blocker source added), at commit 7a0fcd2 for
"before" and a1d4af7 for "after", 2026-12-21. These decks are not kept.

## The gain under the blocker, and why the path was taken out

Holding the input common mode did not hold the 20 MHz gain. The calibrated blocker bench
(benches/blocker.sp) stopped 360 ns after the blocker's start, before the integrating path had
settled, so both designs were run on a copy of it for 3 us at ss_cold, where the drop is
largest (600 MHz at a 0.1 ns step, 100 MHz at 0.25 ns, code 3, `signoff sim` on the redrawn core,
2026-12-21). The drop is taken over the last 100 ns against the small-signal gain at 20 MHz.

| Input amplifier | 3 mA at 600 MHz: drop (dB) / input CM (V) | 0.5 mA at 100 MHz: drop (dB) / input CM (V) |
|---|---|---|
| folded pair with a diode load | 3.58 / 0.394 | 0.55 / 0.535 |
| with the integrating path and input sources, at 360 ns | 1.79 / 0.562 | 0.73 / 0.580 |
| with the integrating path and input sources, settled (3 us) | 3.55 / 0.729 | 3.83 / 0.728 |

With the path, the drop under the 600 MHz blocker first falls while the input common mode is
still low, then climbs back to 3.5 dB as the input sources lift the inputs to 0.73 V; under the
100 MHz blocker it ends 3.3 dB worse. A falling input common mode raises the common-gate
devices' gate-source voltage and so gives back part of the mean current that the swing takes
away. Restoring the common mode removes that, and the common-gate transconductance, which sets
the in-band current division against the mixer's resistance, falls further. The folded pair
with its diode load settles within about 150 ns and is kept. The fall of the common-gate mean
current under a large swing, not the input loop's range, is what limits the 600 MHz blocker at
ss_cold (doc/notes/blocker-compression.md).
