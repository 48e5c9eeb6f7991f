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

## Fix

Not made yet. The next step is to short the resistors of one net at a time in the RC netlist of
the biquad (gp and gn first, then inp and inn, then outp and outn) and rerun the AC at ff_hot,
which tells the net that costs the bandwidth. If it is the common-gate gate poly, contacting the
gates at both ends or widening the gp and gn straps is the drawing change to try.
