# Calibrated bandwidth over mismatch

The 20 fixed-seed mismatch samples at tt calibrate to codes 6 (11 samples), 7 (6) and 8 (3), and
their bandwidths spread from 137.2 to 159.1 MHz. One sample (7) lands at 137.2 MHz, under the
138 MHz limit, so the project's row `bandwidth_mismatch` is not met and stands in
`signoff/pending`. The nominal run calibrates to code 7 at 146.6 MHz.

Cause: one trim step is about 7% of the bandwidth at tt (157, 146.6 and 137.5 MHz at codes 6, 7
and 8), because the range was widened until no corner, crossed ones included, calibrates at
code 0 or 15 (see `trim-law-crossed-corners.md`). At a fixed code the filter's own mismatch moves
the bandwidth by about 2% rms (at code 6 the samples span 150.8 to 159.1 MHz), mostly through the
ratio of the common-gate device to its cross-coupled diode, which sets the common-gate current.
The replica cannot see that mismatch. A code one step off the nominal together with a
bandwidth low at that code misses the 8% window.

| Attempt | Change | Samples outside 138 to 162 MHz | Least / greatest (MHz) |
|---|---|---|---|
| 1 | design of this run (unit 1.15 times the previous one, four fixed units) | 1 of 20 | 137.2 / 159.1 |

Ways on, not yet tried: a longer diode and common-gate device (the ratio's mismatch falls with
their area), and a finer step at the middle codes at the cost of the crossed corners' margin to
the ends of the range. The figures come from `signoff run signoff/alabq.toml` of 2026-12-20 at
commit 48397b6 (the response bench's mismatch samples, read from their run folders).
