# Calibration during a slow supply ramp

With a 100 us supply ramp and rst_n released as vdd passes 1.4 V (77.8 us), bias_ok was already
high (it rose at 74.0 us, near 1.33 V), so the search started at once and cal_done rose at
79.7 us, with vdd near 1.43 V. The search ended at code 5, where the same calibration path at a
steady 1.8 V ends at code 7. Code 5 puts the filter about two steps, some 14%, above its target
bandwidth once the supply has settled.

Cause: the replica, its references and the comparator are specified from 1.62 V up. At 1.4 V the
replica's cascodes and the reference mirrors are short of headroom, and bias_ok only says that
the core current is up, not that the supply is in range.

Fix: none in the circuit yet. Release rst_n only once vdd is inside 1.62 to 1.98 V, or pulse it
again after the supply has settled; the port table says so. A supply-level condition on
bias_ok would remove the restriction.

The figures come from `make slow-ramp` (signoff sim signoff/alabq.toml ramp --corner tt, the
calibration path alone with the filter's bias inputs loaded by diodes) of 2026-12-20 at commit
48397b6 and again of 2026-12-21 at commit 8f3bdf0, with the same code and times.
