# Symmetric redraw of the core

The redrawn core places the banks in two outer columns, the p-side banks mirrored on the left,
and the devices on the axis between two mirrored channels of met3 trunks. Every p/n net keeps to
its own side. Where a cross-coupled pair forces a net across the axis (the A B / B A wells, the
half banks of Cnc), the net runs on full-width straps whose order reads the same with p and n
exchanged, so each side sees the same crossing. A strict mirror with p and n exchanged cannot
hold there, because two mirror-image wires that both cross the axis meet on it.

Cin stands in three columns under C' in four. Each trim switch is drawn as fingers of at most
9 um (`SWITCH_FINGER`), so the switches of a bank form one low row under its units instead of a
tall block beside them. LVS matches the split fingers against the schematic's single finger per
unit, because they are parallel. The bank's lower-plate net is also carried on a met4 plate over
the switch row, and it leaves the bank on a met4 strap above the four trim bridges
(`BRIDGE_TOP`). The sinks stand side by side in one band, which is as wide as the p-channel
block above the wells.

In the channels the trim and bias trunks are 0.6 um wide (`BIAS_TRUNK`) at 0.3 um spacing, and
0.4 um next to a trunk 3 um or wider. The port and supply trunks (inp, outp, vss and vdd in the
biquad, inp, sp and vss in the negative capacitance) are doubled in met4 wherever no strap of
another net crosses them. vdd and sox have a trunk in both channels.

## Area

| Block | First redraw, eccb715 | Now |
|---|---|---|
| alabq_biquad | 336.4 x 279.3 um | 301.9 x 273.0 um, 82,415 um2 |
| alabq_ncap | 206.6 x 78.4 um | 203.0 x 78.4 um, 15,909 um2 |
| Both | 0.110 mm2 | 0.098 mm2 |

The figures of the present drawing are the area_um2 figures of `signoff run
signoff/alabq_biquad.toml` and `signoff run signoff/alabq_ncap.toml` at commit b8d5ddd, whose
drawing b43d44a restores after the attempt below. The centre column now sets the height of the biquad (the banks take 264.6 um of its 273.0 um).

## Trim trunks on one side only

The first drawing passed DRC and failed LVS of alabq_ncap with every trim gate of the right
bank open. Cause: the trim lines reach only the banks, so the left and right t0 to t3 trunks had
no line in common. Fix: the two trunks of each trim line are joined by a met4 bridge along the
lower edge, and the trunks are extended to meet it (the first bridge landed past the end of a
short trunk and failed via3 enclosure).

## Wide met3 and doubled trunks

Two DRC failures came up while the channels were narrowed. With every trunk gap at 0.3 um,
KLayout (m3.3cd) and Magic (met3.3d) flagged each gap next to a trunk of 3 um or more, which
needs 0.4 um. `trunks_from()` now widens the gap next to a wide trunk. The met4 copy of a trunk
then laid its own via3 array over the cuts where straps join the trunk, and the two arrays at
different pitch broke via3.1_b and via3.2. The copy's cuts now keep 0.3 um clear of each join.

## Wiring resistance

To measure it, copy a block's configuration with parasitics = "rc" on its cell, run `signoff
extract` on the copy, and solve each net's resistor network from the port (for an internal net,
from its driving device's terminals) to the joined terminals of each device or bank. Gate poly
with its contacts and the well taps belong to the devices and are left out. Figures in ohms,
both columns measured this way (2026-12-21, eccb715 against b8d5ddd):

| Net, terminals | eccb715 | b8d5ddd |
|---|---|---|
| inp, Cin top plates | 0.79 | 0.46 |
| inp, C' lower plates | 1.56 | 1.08 |
| inp, common-gate sources | 2.94 | 2.96 |
| inp, diode sources | 4.06 | 4.13 |
| inp, C' switch sources, bits 0 to 3 | 8.20, 5.29, 4.02, 3.60 | 9.62, 6.36, 2.56, 1.98 |
| inp, sink drains (current source) | 12.3 | 15.1 |
| outp, common-gate drains | 2.55 | 2.54 |
| outp, output-source drains (current source) | 2.42 | 2.46 |
| gp from the diode drains, C' top plates | 8.05 | 7.94 |
| gp from the diode drains, p-channel mirror drains (current source) | 13.3 | 13.1 |
| ncap inp, pair drains | 1.29 | 1.24 |
| sp from the pair sources, Cnc top plates | 1.41 | 1.38 |
| sp from the pair sources, Cnc lower plates | 1.24 | 1.25 |
| sp, Cnc switch sources, bits 0 to 3 | 20.9, 13.0, 9.7, 8.6 | 17.7, 9.7, 5.7, 4.3 |
| sp, tail drains (current source) | 1.88 | 1.90 |

The n-side nets are within 0.1 ohm of the p-side ones. Only the Cin top plates meet the 1 ohm
budget.

To see where the ohms are, solve the same network with every wiring node of the net joined.
Each finger's own terminal then stands 9 to 11 ohm from the wiring, which leaves 0.29 ohm for
the 60 common-gate sources and 0.24 to 0.32 ohm for the 54 pair drains as a group. The rest is
wiring. The trim switches, with one to three fingers per bit, cannot come near 1 ohm for the
same reason, and the p-channel fingers stand 42 to 47 ohm each from their wiring.

Most of the wiring is the met2 run of each line from its block across the channel to its trunk.
For the wells this is about 36 um of a 1.38 um line, because the wells are narrower than the
centre column and an inp line crosses seven trunks before it reaches its own. The attempts:

| Change | Result | Kept |
|---|---|---|
| met3 copy over every signal strap inside its block | no figure moved by 0.01 ohm except the sinks (15.1 to 12.4), outp gained 55 fF | no |
| ncap sp and sn trunks 3 to 5 um, inp 4 to 6 um | inp to the pair drains 1.25 to 1.23, sp unchanged | no |
| every ncap pair strap drawn twice | inp to the pair drains 1.25 to 1.34 | no |
| met3 and met4 copies of the straps of the wells, sinks and tails, the met4 copy run on to the nearer trunk (e089cc4) | see below | no |

The last attempt is the one that works on the resistance. It needs the trim bridges moved off
the lower edge (into the gap above the wells in the biquad, and under a centre raised by 6.5 um
in the negative capacitance), and it took these figures (ohm, b8d5ddd to e089cc4):

| Net, terminals | b8d5ddd | e089cc4 |
|---|---|---|
| inp, common-gate sources | 2.96 | 1.32 |
| inp, diode sources | 4.13 | 2.46 |
| inp, sink drains | 15.1 | 7.91 |
| outp, common-gate drains | 2.54 | 1.22 |
| gp from the diode drains, C' top plates | 7.94 | 6.39 |
| ncap inp, pair drains | 1.24 | 0.88 |
| sp from the pair sources, Cnc top plates | 1.38 | 0.93 |
| sp, tail drains | 1.90 | 1.49 |

It also added wiring capacitance (outp 458 to 514 fF in all, gp 421 to 482 fF, inp 798 to
857 fF), which lowered the calibrated bandwidth at unchanged codes to 141.0, 140.1 and 140.9 MHz
at tt, ss_cold and ff_hot (`signoff sim signoff/alabq.toml response --samples 0` at e089cc4),
and it put outp and outn 4.7% apart to vss (12.34 against 11.79 fF) for a reason not yet found.
The calibrated bandwidth over mismatch already stands within 3 MHz of its 138 MHz limit
(`bandwidth-mismatch.md`), so the copies were taken back. Copying the p-channel block's straps as
well took gp to the mirror drains to 8.5 ohm and outp to the output sources to 1.8 ohm, but it
put sop and son 6.5% apart. The copies become worth keeping once the calibration can absorb the
added capacitance, and once their outp/outn difference is understood. The DRC rules they meet
are met4.5a and met4.5b (wide met4 spacing, where a run ends on a doubled trunk next to another
net's run) and met4.2 (a notch between a doubled trunk and its own net's lane).

## Capacitance to vss

From the capacitance-only extraction of `make extracted` at commit b8d5ddd, in fF, the
difference taken as (p - n) / n:

| Pair | eccb715 | b8d5ddd |
|---|---|---|
| gp / gn | 58.62 / 60.22 (-2.7%) | 54.30 / 54.79 (-0.9%) |
| outp / outn | 12.17 / 9.49 (+28%) | 10.48 / 10.52 (-0.4%) |
| sop / son | 34.41 / 25.41 (+35%) | 25.39 / 25.62 (-0.9%) |
| biquad inp / inn | 168.92 / 168.36 (+0.3%) | 195.55 / 193.78 (+0.9%) |
| ncap sp / sn | 149.48 / 149.67 (-0.1%) | 158.29 / 158.96 (-0.4%) |
| ncap inp / inn | 2.92 / 2.79 (+4.7%) | 2.93 / 2.89 (+1.6%) |

Four causes were found and fixed:

- For sop and son, the met1 risers of a lower resistor bus cover the buses above it from the
  substrate, and sop always took the lowest bus. The unpaired bus (sox) now goes lowest, and the
  paired buses swap places from row to row.
- For outp and outn, vdd had a trunk on the right only, paired with sox on the left, and the two
  trunks differed in length and width, so the lines of each side crossed different metal. vdd
  and sox now have a trunk on both sides, and each output band has vgx at both edges.
- For gp and gn, the straps sat at the edges of the well rows and of the mirror band, where gn
  faced the strip of substrate between the wells and the p-channel block. The straps now run
  inp, gp, outp, outn, gn, inn in the wells and vdd, gp, ibn_bq, gn, vdd in the mirror band,
  and a row right of the axis takes its gate risers at the other ends, so the risers mirror.
- For the inputs of the negative capacitance, both well rows had inp above inn. The upper row
  now takes its straps in the reverse order (sn, inn, inp, sp).

## Response and supply ripple

`signoff sim signoff/alabq.toml response --corner X --samples 0` and the same with `ripple`, at
commit b8d5ddd:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| -3 dB bandwidth, calibrated (MHz) | 144.3 | 143.7 | 143.9 |
| attenuation at 600 MHz (dB) | 32.4 | 29.8 | 33.6 |
| peaking (dB) | 0.09 | 0.15 | 0.09 |
| gain at 20 MHz (dB) | -0.92 | -1.06 | -0.84 |
| calibrated code | 7 | 3 | 12 |
| supply rejection at 1 MHz (dB) | 108.4 | 107.4 | 110.1 |
| supply rejection at 20 MHz (dB) | 68.4 | 69.2 | 67.2 |

The calibrated bandwidth sits 1.4 MHz below that of the first redraw at tt (145.7 MHz at eccb715)
at the same codes, because the met4 trunk copies and the symmetric vdd and sox trunks add wiring
capacitance. Run the 20 mismatch samples at tt (`--samples 20`) before you rely on the
`bandwidth_mismatch` row, whose worst sample stood 2.5 MHz above its limit on the landed core.
