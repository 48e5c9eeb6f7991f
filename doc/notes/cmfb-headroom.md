# Common-mode amplifier out of headroom

The first common-mode amplifier sent its pair's drain current into a pfet diode. The kit's
pfet_01v8 has a threshold near 1.0 V at tt and 1.15 V at ss_cold, so at 1.62 V the diode sat at
about 0.45 V while the pair's tail sat at 0.55 V in the output loop. The pair left saturation and
the input common mode settled at 0.66 V instead of 0.75 V.

Fix: the pair's reference-side drain now meets a 56 uA pfet fold source, and the remainder flows
through a resistor into an nfet diode, whose gate is the amplifier's output. The resistor lifts
the pair's drain above its tail at any sensed level up to 1.1 V. The input sinks mirror that diode
directly. The output sources are set by a pfet diode whose current is a fixed part less a mirror
of the amplifier's diode, so the same block closes both loops with the right sign. A wider pair
without degeneration and a larger tail brought the input common mode to within 15 mV of vicm.

The figures come from AC and .noise runs of the filter at tt (and at ss_cold and ff_hot where named) with ideal 20 uA bias currents standing in for alabq_bias, made while the blocks were sized on 2026-12-20.
