# Trim range diluted by parasitics

With the bank law of the plan (0.78 to 1.32 of nominal, LSB 3.6%) the transistor-level filter
tuned only from 167 to 127 MHz over the 16 codes at tt, about 1.8% a step. The untrimmed
capacitance at the filter nodes (the common-gate Cgs of about 1.3 pF, source junctions, the
negative-capacitance pair and the source's own 1 pF) is about as large as the banks, so every
step was halved.

Fix: the bank law became 0.58 + 0.07 x code of nominal, nominal at code 6. The filter now tunes
from about 182 to 111 MHz, 3.5% a step, which keeps the rounding error near the plan's 1.8%
and covers the corners.

The figures come from AC and .noise runs of the filter at tt (and at ss_cold and ff_hot where named) with ideal 20 uA bias currents standing in for alabq_bias, made while the blocks were sized on 2026-12-20.
