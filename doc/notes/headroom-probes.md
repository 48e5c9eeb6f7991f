# Device probes on an extracted netlist

The headroom bench read Vdsat with device probes (@m.xf.xbq.xcgp...[vdsat]). Once the biquad and
the negative capacitance are simulated from their extraction, those names no longer exist,
because Magic renumbers the devices, and signoff refuses a command bench that builds its own
deck from the schematic.

Fix: the bench keeps a probe copy of every device it judges. After the first operating point
each copy gets its device's gate, drain and bulk voltages from its source, and a second
operating point gives the copy's Vdsat. The extracted netlists keep the schematic's net names,
so the node voltages reach the drawn blocks. The extraction is capacitance only, so the
operating point is that of the schematic. The copies and the device list are written by
scripts/headroom_deck.py, which must follow the schematics' sizes. At tt the copies agreed with
direct probes of the schematic within 1 mV (signoff sim at tt, 2026-12-20).
