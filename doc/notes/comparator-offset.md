# Comparator offset and hysteresis

The first StrongARM had a wide tail switch. With the replica's banks near vdd the pair ran at
about 1 V of overdrive, so the latch's own mismatch reached the input almost whole (2.9 mV sigma
at a 1.6 V common mode, against a 2 mV aim). A NAND latch driven straight from the StrongARM added
0.7 mV of hysteresis, because its input load depends on the state it holds.

Fix: a 0.42/1 tail limits the current and keeps the pair in moderate inversion at any common
mode, which cuts the latch's share to about a fifth. Two minimum inverters now buffer the
StrongARM outputs into a NOR latch. A 20-sample fixed-seed run at tt gives 1.07 mV sigma at 1.0 V
and 1.20 mV at 1.6 V common mode.

The figures come from the comparator's own ngspice decks at tt (tt_mm models with a fixed seed) made while it was sized on 2026-12-20.
