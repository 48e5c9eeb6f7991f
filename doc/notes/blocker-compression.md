# 20 MHz gain under a 600 MHz blocker at ss_cold

The blocker bench (benches/blocker.sp) runs the search, then a 10 uA tone at 20 MHz with a
3 mA blocker at 600 MHz and, in a second transient, with 0.5 mA at 100 MHz, and prints the fall
of the tone's gain against the small-signal gain at 20 MHz. The project's rows hold both to
1 dB. At ss_cold the 600 MHz blocker takes 3.6 dB off the tone, and that row stays pending.

## Cause

A large swing lowers the mean current of the common-gate devices. Their gates follow the
cross-coupled diodes, which carry a fixed 100 uA mean current. Each diode sees almost the whole
differential swing between its gate and source, because C' holds its gate to the opposite input
at 600 MHz, so its mean gate-source voltage must fall for its mean current to stay. The
common-gate gate-source voltage falls with it. A lower common-gate current means a lower
transconductance, so more of the 20 MHz signal current is lost in the mixer's resistance. At
ss_cold the search picks code 3, with the least C', and the devices sit deepest in weak
inversion, so the effect is largest there.

The input common mode also falls under the blocker (0.39 V at ss_cold under 3 mA of 600 MHz),
which takes the input common-mode amplifier's tail and the negative-capacitance tails out of
saturation. That fall is not what costs the gain: holding the input common mode at 0.73 V made
the drop no smaller at 600 MHz and much larger at 100 MHz (`input-loop-blockers.md`).

## Attempts

| # | Change | Drop, 3 mA at 600 MHz, ss_cold (dB) | Drop, 0.5 mA at 100 MHz, ss_cold (dB) |
|---|---|---|---|
| 0 | first drawn core, input amplifier with a diode load (360 ns run) | 3.68 | 0.53 |
| 1 | input amplifier with an integrating path and input sources, settled (3 us run) | 3.55 | 3.83 |
| 2 | input amplifier with a diode load again, settled (3 us run) | 3.58 | 0.55 |

Row 0 is the bench itself (`signoff sim signoff/alabq.toml blocker --corner ss_cold`) on the
first drawn core of 7a0fcd2. Rows 1 and 2 are copies of the bench that run each blocker for
3 us, at commits 2a04eb5 (second drawing of the symmetric core) and e898694 (third drawing)
with the input amplifier of the row. The amplifier of row 2 is the one kept, and with it the
drop at 360 ns (3.54 dB) is within 0.05 dB of the settled one, so the bench's short runs read
the settled figure. At tt and
ff_hot the drop stays well under 1 dB, so the miss is the slow cold corner's alone.

A fix has to keep the common-gate mean current under the swing: a diode in stronger inversion,
whose mean gate-source voltage moves less under the same swing, or a common-gate bias that
follows the devices' mean current rather than the diode's. Both change the biquad's Q and the
trim law, and wait for a redesign of the diode ratio.
