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

| Block | First redraw, eccb715 | b43d44a | Now |
|---|---|---|---|
| alabq_biquad | 336.4 x 279.3 um | 301.9 x 273.0 um, 82,415 um2 | 301.9 x 276.9 um, 83,593 um2 |
| alabq_ncap | 206.6 x 78.4 um | 203.0 x 78.4 um, 15,909 um2 | 203.0 x 78.4 um, 15,909 um2 |
| Both | 0.110 mm2 | 0.098 mm2 | 0.0995 mm2 |

The figures are the area_um2 figures of `signoff run signoff/alabq_biquad.toml` and `signoff run
signoff/alabq_ncap.toml` (b43d44a at commit b8d5ddd, which has the same drawing, and now at
commit 6d607d8). The centre column sets the height of the biquad (the banks take 264.6 um of it).
It stands 3.9 um higher than in b43d44a to make room for the vss plate under the wells, which
leaves about 500 um2 (1.6 um of biquad height) below the 0.10 mm2 budget.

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

## Input sources, vss return and bank lower plates

`make rc-check` at commit 69faef2 found the calibrated bandwidth 6.5% lower with wiring
resistance at ff_hot (`rc-bandwidth.md`). Three groups of nets carry the loss: the input nets at
the common-gate, diode and pair sources, the vss return of the Cin banks between the two halves,
and the lower plates of the switched bank units. The present drawing answers each one:

- The inp and inn straps of the well rows have a met3 copy with via2 along the strap, and a met4
  copy that also covers the gp and outp straps (outn and gn for inn), 4.7 um wide, and runs on to
  the inp trunk. The met4 copies of inp and inn keep 0.4 um apart (met4.5a).
- A met4 vss plate joins the lower-plate plates of the two Cin banks along the lower edge, from
  0.3 to 5.2 um, under the wells. The wells stand 3.9 um higher for it, and the trim bridges cross
  above the wells. The plate stays 2 um below the lowest inn copy, because at 0.5 um its coupling
  put inp and inn 3.5% apart to vss.
- In each trim bank the drain straps of the switches are 0.5 to 0.7 um met2 lines 30 to 37 um
  long. Each has a met3 plate over it, via2 along its length, and the plates reach their trunks
  under the trunks of the straps above them, so the trunk of the lowest strap is now the outermost.
- The negative capacitance keeps its drawing. Its input copies took the pair drains from 1.24 to
  0.79 ohm, but they put its inp and inn 2.2% apart to vss, and the negative capacitance alone
  moves the bandwidth by under 0.3%.

Each step below was measured with the check's own functions on a scratch copy: the blocks
extracted with parasitics = "rc" (`extract_rc`), the nets solved with `rc_network`, and the
held-code AC deck (`held_deck`, `swap_cells`) run on the merged capacitance-only netlist (C) and on
the RC netlist at the codes of `signoff sim signoff/alabq.toml response --samples 0` (7 at tt, 12
at ff_hot), all on 2026-12-21. Bandwidth in MHz, resistance in ohm, lumped from the port (vss: from
the p-side Cin lower plates to the n-side ones).

| Drawing | C tt | RC tt | C ff_hot | RC ff_hot | inp to common-gate sources | inp to diode sources | vss, Cin p to n | Area (um2) |
|---|---|---|---|---|---|---|---|---|
| b43d44a | 144.32 | 138.21 (-4.23%) | 143.87 | 134.93 (-6.21%) | 2.96 | 4.13 | 9.57 | 98,324 |
| 38156ec, input copies and vss plate to 6.7 um | 143.57 | 140.43 (-2.19%) | 143.24 | 138.45 (-3.34%) | 0.91 | 2.05 | 1.93 | 99,502 |
| 125ac1d, plate and met4 stripe for the largest bit | 142.97 | 139.85 (-2.19%) | 143.07 | 139.22 (-2.69%) | 0.91 | 2.05 | 1.93 | 99,502 |
| 2758187, plates for every bit | 142.96 | 140.16 (-1.96%) | 142.86 | 139.04 (-2.67%) | 0.91 | 2.05 | 1.93 | 99,502 |
| 6d607d8, vss plate to 5.2 um, no ncap copies | 143.26 | 140.58 (-1.87%) | 143.12 | 139.40 (-2.59%) | 0.91 | 2.05 | 2.06 | 99,502 |

The 600 MHz attenuation moves by +0.14 dB at tt and +0.06 dB at ff_hot with wiring resistance on
6d607d8 (+0.42 and +0.09 dB on b43d44a). The bandwidth is still 1.9% and 2.6% short of the 1%
budget. With one group of nets shorted in the RC netlist as in `rc-bandwidth.md` (drawing of
38156ec, ff_hot), the input nets are worth 1.8 MHz, the bank lower plates 2.2 MHz (Cin 1.6, C'
0.6) and vss 0.6 MHz. What is left:

- The diode sources stand 2.05 ohm from the port, the common-gate sources 0.91 ohm. Each source
  strip is 10 um of met1 fed from one end by its strap, about 10 ohm per finger, and the diodes
  have 8 fingers against 60. Only a strap in the middle of the fingers would lower this.
- From its switches to its units a lower-plate net still measures 4.6 ohm for the largest bit
  (8 units) and 7 to 17 ohm for the others (cip0 to cip3 13.0, 17.3, 7.1, 4.6). The rest is the
  1 um met3 trunk that runs up to 140 um to the upper rows, and the 1 um met2 buses under the
  units. A met4 copy over every bank trunk, stitched with via3 between the crossing lanes of the
  top plate, did not move a single figure of the RC netlist, so Magic does not count it (the same
  as the met3 copies of the first attempt). The met4 stripe that the largest bit's trunk keeps
  over the bank channel counts no more. Wider trunks cost bank width that the area budget does
  not have.

Added wiring capacitance per node (total of the capacitance-only extraction of `make extracted`,
b43d44a to 6d607d8): biquad inp +70.8 fF (798 to 869), inn +64.5, gp +11.0, gn +9.9, outp +13.9,
outn +13.7, sop and son none, ncap inp and inn none, sp and sn +6.6. The calibrated bandwidth at
tt falls from 144.3 to 143.3 MHz.

## DRC and LVS failures of the third drawing

| Failure | Cause | Fix |
|---|---|---|
| trim bridge meets the Cin top-plate lane (drawing error) | the raised wells pushed the bridges into the lane at 35.1 um | each bridge steps up past met4 of other nets |
| met4.2, met4.5b at the vss trunk | a 0.1 um gap between the top of the vss plate and the Cin bank's own strap | the plate is closed up to the strap beside each channel |
| met4.2, m4.5ab next to the inn trunk | the inn copy ended 0.23 um below the Cin spine strap of its own net | a copy closes any gap under 0.4 um to met4 of its own net |
| via3.4_a in the negative capacitance | a widened copy reached above its trunk's met3 | a copy extends its trunk's span |
| LVS of both blocks, gp and the C' lower plates merged | in the C' bank x0 lies above the bot strap, so an x0 plate covered the bot met3 | each plate is bounded by the bot straps as well |

## Capacitance to vss

From the capacitance-only extraction of `make extracted` at commit b8d5ddd, in fF, the
difference taken as (p - n) / n:

| Pair | eccb715 | b8d5ddd | 6d607d8 |
|---|---|---|---|
| gp / gn | 58.62 / 60.22 (-2.7%) | 54.30 / 54.79 (-0.9%) | 51.38 / 52.03 (-1.2%) |
| outp / outn | 12.17 / 9.49 (+28%) | 10.48 / 10.52 (-0.4%) | 13.90 / 13.76 (+1.0%) |
| sop / son | 34.41 / 25.41 (+35%) | 25.39 / 25.62 (-0.9%) | 25.39 / 25.62 (-0.9%) |
| biquad inp / inn | 168.92 / 168.36 (+0.3%) | 195.55 / 193.78 (+0.9%) | 192.18 / 193.55 (-0.7%) |
| ncap sp / sn | 149.48 / 149.67 (-0.1%) | 158.29 / 158.96 (-0.4%) | 151.04 / 151.90 (-0.6%) |
| ncap inp / inn | 2.92 / 2.79 (+4.7%) | 2.93 / 2.89 (+1.6%) | 2.88 / 2.83 (+1.9%) |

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

`signoff sim signoff/alabq.toml response --corner X --samples 0` and the same with `ripple` (tt
only for the drawing of 6d607d8), at commit b8d5ddd and at commit 6d607d8:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| -3 dB bandwidth, calibrated (MHz) | 144.3, now 143.3 | 143.7, now 142.4 | 143.9, now 143.1 |
| attenuation at 600 MHz (dB) | 32.4, now 32.5 | 29.8, now 29.9 | 33.6, now 33.8 |
| peaking (dB) | 0.09, now 0.09 | 0.15, now 0.16 | 0.09, now 0.09 |
| gain at 20 MHz (dB) | -0.92, now -0.92 | -1.06, now -1.06 | -0.84, now -0.84 |
| calibrated code | 7 | 3 | 12 |
| supply rejection at 1 MHz (dB) | 108.4, now 122.2 | 107.4 | 110.1 |
| supply rejection at 20 MHz (dB) | 68.4, now 68.5 | 69.2 | 67.2 |

With wiring resistance the held-code bandwidth at ss_cold on 6d607d8 falls from 142.35 to
140.31 MHz (-1.44%) and the 600 MHz attenuation rises by 0.29 dB, measured as in the table of
the section on input sources.

The calibrated bandwidth of b8d5ddd sits 1.4 MHz below that of the first redraw at tt (145.7 MHz at eccb715)
at the same codes, because the met4 trunk copies and the symmetric vdd and sox trunks add wiring
capacitance. Run the 20 mismatch samples at tt (`--samples 20`) before you rely on the
`bandwidth_mismatch` row, whose worst sample stood 2.5 MHz above its limit on the landed core. The drawing of 6d607d8 takes another 1.0 MHz off the calibrated bandwidth at tt, so expect that
margin near 1.5 MHz.
