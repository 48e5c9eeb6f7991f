# Calibrated bandwidth over mismatch

In the first sign-off run of the drawn core the 20 fixed-seed mismatch samples at tt calibrated
to codes 6 (11 samples), 7 (6) and 8 (3), and their bandwidths spread from 137.2 to 159.1 MHz.
One sample (7) landed at 137.2 MHz, under the 138 MHz limit of the project's row
`bandwidth_mismatch`. The nominal run calibrates to code 7 at 146.6 MHz.

Cause: one trim step is about 7% of the bandwidth at tt (157, 146.6 and 137.5 MHz at codes 6, 7
and 8), because the range was widened until no corner, crossed ones included, calibrates at
code 0 or 15 (see `trim-law-crossed-corners.md`). At a fixed code the filter's own mismatch moves
the bandwidth by about 2% rms (at code 6 the samples span 150.8 to 159.1 MHz), mostly through the
ratio of the common-gate device to its cross-coupled diode, which sets the common-gate current.
The replica cannot see that mismatch. A code one step off the nominal together with a
bandwidth low at that code misses the 8% window. Sample 7 is of the other kind: its filter sits
at the nominal bandwidth of code 8, and the replica alone moved the code, through its tail
mirror (four 4/4 um fingers), whose ratio sets the replica's gm.

| Attempt | Change | Samples outside 138 to 162 MHz | Least / greatest (MHz) |
|---|---|---|---|
| 1 | design of the first sign-off of the drawn core | 1 of 20 | 137.2 / 159.1 |
| 2 | replica tail mirror four times the area (8/8 um fingers, same ratio) | 0 of 20 | 140.4 / 159.1 |

Attempt 2 is kept. Sample 7 now calibrates to code 7 at 144.7 MHz, and the others move by 0.2 MHz
at most. The margin is still thin (140.4 MHz on code 8 in sample 18), because the step and the
filter's own spread remain. A longer diode and common-gate device, whose ratio's mismatch falls
with their area, would widen it. Attempt 1 is from `signoff run signoff/alabq.toml` of 2026-12-20
at commit 48397b6 and attempt 2 from `signoff sim signoff/alabq.toml response --corner tt
--samples 20` of 2026-12-21 on the changed replica, both read from the run folders of the
response bench's samples.
