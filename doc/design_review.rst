Design review
=============

The plan was reviewed once before design work by reviewers who had no part in it. A second
reading of the plan added four cases (S1 to S4). The table keeps each finding with its fix and the
run or test that covers it. Figures quoted here come from the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The biquad equation left out the cross-coupled diodes' load on the opposite input, so the
       first cut would have settled near 100 MHz with a Q of 0.55.
     - serious
     - Response re-derived with the damping term R'C' + 4RsC' + RsCin. The capacitors were then
       set on transistors, because the untrimmed parasitics (common-gate Cgs, junctions) are
       about as large as the banks.
     - ``response.bw_mhz`` and ``response.bw_uncal_mhz`` at every corner
   * - 2
     - The negative capacitance turns into a negative conductance out of band, and with a weak
       pair the 600 MHz attenuation stays near 26 dB.
     - serious
     - gm/gmd = 10, the pair at 280 uA (gn near 5.5 mS) and Cnc 5 pF. The sign-off run of
       2026-12-20 (commit eced5fc) gives 28.6 to 31.4 dB after calibration.
     - ``response.att600_db`` at every corner
   * - 3
     - No common-mode window at ss_cold once body effect counts: the common-gate gate climbs
       towards vdd while the pair sources fall onto the tails.
     - serious
     - Common-gate, diode and pair devices in weak inversion with their bodies on their sources
       (isolated p-well), vicm at 0.75 V, lvt tails in weak inversion.
     - ``headroom.min_margin_mv`` (a row of this project) at every corner
   * - 4
     - The input common-mode loop had no working amplifier and nothing showed its stability.
     - serious
     - Both loops use one folded amplifier whose nfet pair works at 0.75 V. Its output is a
       diode voltage, which drives the input sinks directly and the output sources through a
       pfet mirror at every corner.
     - ``cmfb.phase_margin_deg`` at every corner
   * - 5
     - The search truncates, so the code error is 0 to +1 LSB.
     - serious
     - The threshold is placed half an LSB below the target so that the code rounds.
     - the logic bench with replica offsets (not built yet); ``response.bw_mhz`` at every corner
   * - 6
     - The replica's own offset swamps a small step.
     - serious
     - Scaled replica with a step of 20 mV or more; input step and output connection are both
       reversed halfway (S3).
     - ``peaking_mismatch`` samples, with the calibrated code printed per sample
   * - 7
     - The search could start before the bias settles.
     - serious
     - ``bias_ok`` from the bias, synchronised in the logic, then 16 cycles of wait.
     - ``channel.tone_gain_db`` at every corner. The channel run with a 100 us supply ramp
       (``make slow-ramp``) did not finish inside the 30-minute limit for one run and is not
       recorded yet.
   * - 8
     - Losses in the output path were left out of the gain budget.
     - minor
     - Sense resistors of about 47 kOhm, every shunt counted in the response bench.
     - ``response.gain20_db`` at ss_cold
   * - 9
     - Two figure definitions measured the wrong thing.
     - minor
     - Bandwidth interpolated in log frequency between points; model error in percent.
     - ``tests/test_figures.py``
   * - 10
     - The negative capacitance's stability relied on the bench's source resistance.
     - serious
     - gn stays under 4 gmd; the conductance figure is taken with the source resistance removed,
       at codes 0, 5, 10 and 15.
     - ``stability.min_conductance_us`` at every corner
   * - 11
     - An untrimmed Cnc moves the calibrated bandwidth.
     - minor
     - Cnc has its own bank on the same code.
     - ``response.bw_mhz`` at ff_hot
   * - 12
     - The CPU and MIM counts were optimistic.
     - minor
     - CPU time of each bench is measured and kept in the README.
     - the README's CPU table
   * - S1
     - A swap of trim bits between the logic and the filter passes every row, because the
       response benches drive the trim pins themselves and the 20 MHz gain hardly moves.
     - serious
     - The channel bench also passes a 150 MHz tone and withholds ``tone_gain_db`` unless that
       tone is 1.8 to 4.2 dB below the 20 MHz tone.
     - ``channel.tone_gain_db``; ``tests/test_figures.py`` covers the withholding
   * - S2
     - The 1 us supply ramp can start a core whose start-up circuit is dead.
     - serious
     - The start-up bench adds a run at full supply with the core held at zero current,
       reports the slower run, and requires the current to stay above half to the end.
     - ``startup.start_us`` at every corner
   * - S3
     - Reversing only the replica's output cancels the signal with the offset.
     - serious
     - ``rep_chop`` reverses both the input step and the output connection.
     - the replica's offset check; ``response.bw_mhz`` at every corner
   * - S4
     - A next stage at vocm = 0.9 V leaves the common-gate device too little Vds, and no bench
       left 1.0 V.
     - serious
     - The vocm port is limited to 1.0 to 1.1 V. The gain and IM3 rows are repeated at 1.1 V.
     - rows ``gain_20_vocm_high`` and ``im3_vocm_high`` of this project
