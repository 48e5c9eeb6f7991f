# Fitting the real-number model

The model bench fits a biquad to the extracted filter's AC response at codes 2, 8 and 13 and
checks the model's own bandwidth, measured from tones in Icarus, at all 16 codes. Three things
went wrong on the way to the fit that the bench now makes. The attempts below were runs of the
model bench at tt on 2026-12-21, on the extracted core of commit abf8567, before the bench was
first committed (6f7e631 holds attempt 3).

| Attempt | Fit | Worst bandwidth error at tt | Cause |
|---|---|---|---|
| 1 | trim law 1/f0^2 linear in the code, fitted by least squares over the three codes | 13.9% at code 0 | the law is not linear: both the input and the loop capacitance are trimmed, each with its own fixed share, so 1/f0^2 goes as a product of two lines |
| 2 | trim law quadratic in the code, through the three codes; 20 ps step | 3.9% at code 0 | the law now passes the fitted codes exactly, and code 0 lies outside them |
| 3 | as 2, with w0 prewarped for the trapezoidal step, 100 ps step | 2.3% at code 7 | the remaining error is the biquad's shape against the transistors, whose codes do not step evenly |

The range of the biquad fit matters. Fitted up to the bandwidth alone, the biquad's own -3 dB
point lies 8% above the transistors', because the extracted response falls faster beyond it
(the common-mode loops and the wells add poles). Fitted up to 1.2 times the bandwidth, it lies
within 1% at the fitted codes, and that range is kept. These figures are fits to the AC sweeps
at codes 2, 8 and 13 of the same tt run.

The replica's end voltage first went into a law K / (1 + L (code - 8)) - V0 over five codes.
At ff_hot the fit gave a threshold of 94 V. The low codes there end near 0.11 V, where the
replica's drains leave saturation, and they no longer follow 1/C. The bench now runs the replica
at every code, fits only the codes that end below half of the highest end voltage, and gives the
model that highest voltage as a swing limit. The model's search then finds codes 7, 3 and 12 at
tt, ss_cold and ff_hot, the codes of the transistor search (runs of
`signoff sim signoff/alabq.toml model` at each corner, 2026-12-21, commit 6f7e631).

The third-order term was first put on the input current. A blocker record then compressed the
channel as hard at 600 MHz as at 100 MHz, although the filter attenuates a 600 MHz blocker by
30 dB before the common-gate devices carry it. The term now acts on the filtered current, and
the output is limited at the output sources' 650 uA, where a common-gate device cuts off. The
in-band two-tone fit is the same either way.

The first clean-clone sign-off with the planted replica fault stopped the model bench at ff_hot
instead of failing its row. With the tail copied at the diode's size, the replica ends between
39 and 102 mV at every code there, highest at code 7, so fewer than four codes lay below half
the highest and the fit refused to run. The faults check counts an error as no catch. The bench
now fits the four highest codes in that case, the least saturated; the model's search then
ends on code 15 at ff_hot (131 MHz), and the row `model_calibrated_bandwidth` fails as it
should (`signoff sim signoff/alabq.toml model --corner ff_hot` on a patched copy of the
circuits of 8e3c177, 2026-12-21).

A further row, `model_code_agreement`, holds the model's search to the code that a search on
the transistor replica's own end voltages gives at each corner, so that a poor replica fit shows
as a failed row and not only in the printed `rep_fit_mv`.
