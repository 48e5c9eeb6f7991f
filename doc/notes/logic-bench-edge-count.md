# Logic bench edge count

The logic bench allowed cal_done to rise 37 to 39 edges after bias_ok, a cycle either side of
the designed 38 for where bias_ok lands against the clock. Two broken versions of
`rtl/alabq_sar.sv` passed all 62 cases in that window: a settling count that decodes 5'b11110,
one state early, and a bias_ok synchroniser cut to one flop. Both end on the right code with
cal_done 37 edges after bias_ok, because the channel model's replica integrates only while
rep_int is high and does not notice a precharge one cycle short.

Fix: the bench now requires exactly 38 edges. In Icarus the model's bias_ok changes on its own
0.1 ns grid, so the count is exact unless bias_ok rises on the time step of a clock edge. The
bench fails a case whose bias_ok rises within 1 ns of a rising edge. In the current bench it
rises 5.1 to 12.6 ns from the nearest rising edge (RTL view, 40 rises in 31 cases).

Both versions are kept as planted faults, `tests/faults/sar_settle_short.patch` and
`tests/faults/sar_sync_one_flop.patch`. With either, all 62 cases miss
(`scripts/sar_bench.py logic` on a patched copy of commit 3478bb1), and `tests/test_sar_bench.py`
runs one case of each on the RTL with `+case=spread_+0%`.
