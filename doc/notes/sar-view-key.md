# Logic view not found at the outer corners

The first whole `signoff run` (2026-12-20) stopped every calibrated row at ss_cold and ff_hot with
"alabq_sar has no schematic", although `signoff sim` had run those corners. The synthesised SPICE
view was given under the `netlist` key, which the run used at tt only.

Fix: the view is given as the cell's `schematic` in `signoff/alabq.toml`. The next run measured
every row at all three corners.
