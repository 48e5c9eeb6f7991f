# Input sinks dominated the noise

The first noise run gave 14.5 pA/rtHz at 10 MHz at tt, against a limit of 15. The two input sinks
gave 6.5 pA/rtHz each, the negative-capacitance tails 4.9 each and the output degeneration 2.8
each. The sinks ran at about 0.3 V of overdrive with L = 1, so their gm was high.

Fix: the sinks went to L = 3 (about 0.5 V of overdrive, with 0.43 V of margin left at tt) and
the output degeneration rose from 0.19 V to 0.28 V. The same run then gave 11.5 pA/rtHz at tt,
10.4 at ss_cold and 12.3 at ff_hot.

The figures come from AC and .noise runs of the filter at tt (and at ss_cold and ff_hot where named) with ideal 20 uA bias currents standing in for alabq_bias, made while the blocks were sized on 2026-12-20.
