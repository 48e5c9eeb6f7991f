# CI time and the sparse solver

Three clean-clone runs of `.ci/run` on 2026-12-21 took 95.6 (commit 8e3c177), 131.3 (0a2865a)
and 144.4 (7ae0081) CPU minutes, user plus sys, for nearly the same work. The last is within
6 minutes of the 150-minute budget. The spread comes from the machine, but the margin was too
thin to rely on. Most of the time is the calibration search at the start of each calibrated run
(the response bench alone took about 70 of those minutes, 26 runs), whose cost is the logic's
transistors and the replica at sub-nanosecond steps.

The channel configuration now gives ngspice `.options klu` through its `[spice]` key. One
`signoff sim signoff/alabq.toml response --corner tt --samples 0` took 294 s of user time with
the default solver and 211 s with KLU, run side by side on 2026-12-21 at commit 7ae0081. The
code was 7 in both; the figures moved by at most 0.13% (bandwidth at vocm = 1.1 V, 150.76 to
150.95 MHz; attenuation at 600 MHz, 32.50 to 32.48 dB). No bench, row, sample count or step was
changed.

The first clean-clone run with KLU (5893aca) lost the noise and model rows: ngspice 45 refuses
.noise under KLU ("Noise simulation is not (yet) supported with 'option KLU'"), and `option
sparse` in the control section does not change the solver of a loaded circuit. The noise, model
and source decks now carry `.option sparse` after signoff's header, which the last option line
overrides, so they run wholly on the sparse solver as before (noise at tt 12.317 pA/rtHz either
way, `signoff sim` on 2026-12-21).

With both changes the clean-clone `.ci/run` at a6a1ed9 took 113.7 CPU minutes (user 112.3,
sys 1.4) and 18.3 minutes of wall time, against 144.4 at 7ae0081, and ended with SIGNOFF PASS
on all three configurations. Its figures differ from the run at 7ae0081 by at most 0.2%
(bandwidth at vocm = 1.1 V, 150.8 to 151.0 MHz at tt).

## Over the budget at fa64602

The clean-clone `.ci/run` at fa64602 (2026-12-21, empty HOME, nothing else running) was green
but took 182.5 CPU minutes (user 180.2, sys 2.2) and 37.7 minutes of wall time on 8 cores,
against the budget of 150. No bench, deck, configuration or sample count had changed since
8be5c94, whose clean-clone run took 125.3 CPU minutes and 34.4 minutes of wall time while other
jobs shared the machine.

Cause: not found. The same day, one `signoff sim signoff/alabq.toml noise --corner tt --samples
0` in the clean clone of fa64602 took 201.6 s of user plus sys, against about 120 s in the
README's per-bench table, which was timed on an earlier core at bd9f10a. The decks of the
response, intermod, noise, channel, ripple, blocker, kick, cmfb, stability and model benches do
not set ngspice's OpenMP thread count, so ngspice runs its default of two threads. The same
noise run with `set num_threads=1` in a `.spiceinit` took 185.0 s (8% less) with the same figure
(12.264 pA/rtHz, code 6), so the threads are not the whole cause.

Fix: none made yet; the row `ci_cpu_budget` in `signoff/pending` stays open. The first saving to
try is one thread in every deck, which left the noise figure unchanged in that one run; it does
not close the budget alone.
