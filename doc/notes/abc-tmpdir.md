# Synthesis hung under an empty environment

A clean-clone `.ci/run` with an empty environment (no TERM) stopped in the logic and reset
benches: both left yosys-abc waiting with no CPU time for more than ten minutes. Cause: the
benches gave abc a TMPDIR inside their run folder, 45 characters long in that clone, and abc
hangs with a long TMPDIR when no terminal is set. The Makefile's own synthesis used a short
one and passed.

Fix: scripts/sar_bench.py and the Makefile's `sar` target give abc a fresh short folder from
/tmp for each synthesis and remove it afterwards. The next clean-clone `.ci/run` (commit
8be5c94) passed under the same empty environment.
