# Output common mode low after a mirror change

When the common-mode amplifier's output diode went to L = 3 for lower sink noise, the biquad's
device that mirrors it into the output loop stayed at L = 1. Its current rose by about 2.25 times,
the output sources lost about 40% of their current, and the output common mode settled at 0.90 V
instead of 1.0 V in the headroom bench at tt with the real bias.

Fix: the mirror device (xnc) went to L = 3 as well, so every device on the amplifier's output has
the diode's length. The same bench then gave 1.01 V at tt and ss_cold and 1.005 V at ff_hot.

The figures come from the headroom bench run as a plain ngspice deck with alabq_bias at the three
corners on 2026-12-20.
