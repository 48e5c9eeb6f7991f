# Bandwidth with wiring resistance

The first `make rc-check` of the symmetric core (2026-12-21, commit 69faef2, `doc/rc-check.md`)
fails. With wiring resistance the calibrated bandwidth falls by 4.6% at tt (145.7 to 139.0 MHz),
3.1% at ss_cold and 6.5% at ff_hot, where it reads 135.6 MHz against the 138 MHz minimum. At
ss_cold the 600 MHz attenuation rises by 0.51 dB. Gain, peaking, IM3 and noise hardly move.

The loss is not corrected by the search. The replica is its own block and does not see the
filter's wiring, so the code stays where the capacitance-only search put it and the whole change
goes into the calibrated bandwidth.

## Where it comes from

- Finger merging is not the cause. Magic's capacitance-only netlist with every finger kept reads
  145.9, 144.8 and 145.4 MHz, within 0.3% of the merged netlist.
- The biquad's wiring is. Held-code AC runs with only one block taken from its RC netlist
  (the check's `held_deck` and `swap_cells` called by hand at commit 69faef2, same decks, codes
  and run settings, tt and ff_hot): the biquad alone gives 139.1 MHz at tt and 135.4 MHz at
  ff_hot, the negative capacitance alone 145.4 and 145.0 MHz.
- The signal-path series resistance at the ports is small (under 3 ohm to the common-gate
  sources, Cin top plates and output devices). The largest figures inside the biquad are on
  the gate nodes: 32 to 35 ohm lumped from the diode sources to the 60 common-gate gates, most
  of it gate poly, 13 ohm to the diode drains and 10.5 ohm to the C' top plates.

## Which nets

Each run below takes the ff_hot held-code AC deck of the check with the biquad's RC netlist and
sets the resistors of one group of nets to 10 mOhm (2026-12-21, the drawing of commit 69faef2).
The capacitance-only netlist gives 145.0 MHz.

| Nets shorted | Bandwidth (MHz) | Attenuation at 600 MHz (dB) |
|---|---|---|
| none | 135.4 | 33.24 |
| inp, inn | 139.8 | 33.07 |
| vss | 138.6 | 33.85 |
| lower plates of the switched bank units | 136.7 | 33.82 |
| gp, gn | 135.4 | 33.21 |
| outp, outn | 135.7 | 33.22 |
| trim lines | 135.6 | 33.32 |
| vdd | 135.6 | 33.23 |
| sop, son, sox or vgx | 135.5 | 33.23 |

The input nets and vss carry most of the loss, the gates none of it. On the input nets the
largest share is the 2.9 ohm from the port to the common-gate sources: with gm near 14 mS at
ff_hot, gm R is 4%, and a resistance in series with the source lowers the device's effective
transconductance by that much. On vss it is the return of the Cin banks' lower plates and their
switches, whose current flows between the two halves in the differential mode.

## Fix

The drawing must bring the common-gate, diode and pair sources within about 0.5 ohm of the
input port (gm R under 1%), and give the Cin and C' banks' lower plates and their switch sources
a short, wide return between the two halves.
