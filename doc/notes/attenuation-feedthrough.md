# Attenuation short at 600 MHz

The first sized filter reached only 27.5 dB at 600 MHz for a 149 MHz bandwidth. Above 700 MHz
the response flattened near -30 dB: the common-gate devices' gate-drain and drain-source
capacitance (about 0.3 pF) couple the input node straight to the output. Neutralising it with
cross-coupled capacitors removed the floor but made 600 MHz worse, because the feedthrough
partly cancels the main path there.

Fix: a stronger negative capacitance. The pair went from 200 to 280 uA (gn near 5.5 mS, still
under 4 gmd) and Cnc from 2 to 5 pF, with C' and Cin reset for bandwidth. The filter then gave
29.5 dB at 150 MHz with 0.2 dB of peaking at tt, before calibration.

The figures come from AC and .noise runs of the filter at tt (and at ss_cold and ff_hot where named) with ideal 20 uA bias currents standing in for alabq_bias, made while the blocks were sized on 2026-12-20.
