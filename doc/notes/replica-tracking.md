# Calibrated bandwidth low at ss_cold

The first runs of the whole calibration path gave 147.4 MHz at tt (code 6), 143.5 MHz at ss_cold
(code 1) and 150.0 MHz at ff_hot (code 12), so the search holds every corner inside 138 to
162 MHz. At ss_cold the replica asks for one code more than the filter needs: the filter's
bandwidth also depends on the fixed 500 ohm source and load, which do not scale with the bias,
and on junction capacitance, which moves differently from the MIM banks. Moving the threshold
down one LSB would centre ss_cold but would take its 600 MHz attenuation from 28.6 dB to about
27.4 dB, under the limit. The threshold is left where it is, and the tracking error stays
recorded here until the replica's untrimmed share is refitted to the transistor-level filter.

The figures come from `signoff sim signoff/alabq.toml response --samples 0` at each corner on 2026-12-20, and match the sign-off run of that date.
