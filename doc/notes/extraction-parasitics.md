# Parasitics of the first drawn core

The first extraction of the drawn core cost 1.5 to 2 dB of attenuation at 600 MHz at the slow
corners and moved every corner's code about two steps down. Summing the extracted capacitance
per pair of nets showed why: the common-gate gate nodes gp and gn carried about 500 fF each to
nets other than their own input. Of that, 277 fF went to the lower plates of the C' bank's
switched units, 51 fF to the other input, 39 fF to the other gate, and the rest to vss, vdd and
the outputs (extractions of 2026-12-20 with `signoff extract`).

Cause: Magic counts each MIM unit's met4 over its own met3 as wiring capacitance, about 18 fF per
unit, because its capm plane is not between met3 and met4 in the plane order. On the chip the
capm plate, which is on the top-plate net, shields most of it. The gate trunks also ran beside
the other side's nets.

Fix: each MIM top plate is contacted by one short met4 stub at its upper edge, and the stubs are
joined in a lane above the row where there is no met3. gp and gn run at the cell's edge, next to
their own inputs only. gp's load to other nets fell from 508 to 196 fF, and its coupling to the
C' lower plates from 277 to 22 fF. The rest comes from the devices' own interleaved strips. The
attenuation that remained was won back in the circuit (`slow-corner-attenuation.md`).

The channel configuration simulates the extraction with the fingers of each device merged into
one multi-finger device (`scripts/merge_fingers.py`), keeping every extracted capacitor. The
merged netlist reads the slow-corner attenuation about 0.2 dB lower than Magic's one device a
finger, and halves the CPU time of a calibrated run (3.6 against 1.7 CPU minutes at tt).
