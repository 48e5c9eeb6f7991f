Design review
=============

The plan was reviewed once before design work by reviewers who had no part in it. A second
reading of the plan added four cases (S1 to S4). A review of the landed channel, with every case
simulated, added eight more (R1 to R8) and the crossed corners (C1). A review of the signed-off
landing, which ran held-out cases on the extracted core and read its layout, loops and tests,
added V1 to V12, and a review of the plan's section beyond the specification added findings 13
to 17. The table keeps each finding with its fix and the run or test that covers it. Figures quoted here come from the runs named in
the last column.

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
     - row ``logic_bench`` (the search around the model over replica and comparator offsets);
       ``response.bw_mhz`` at every corner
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
     - ``channel.tone_gain_db`` at every corner; the calibration path with a 100 us supply ramp
       (``make slow-ramp``, recorded in the README); row ``logic_bench`` with supply dips that
       drop ``bias_ok`` before and during the search.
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
     - gn stays under 4 gmd (7.5 against 8.3 mS in the tt operating point of 2026-12-20); the
       conductance figure is taken with the source resistance removed, at codes 0, 5, 10 and
       15, at both ends of the vocm range.
     - ``stability.min_conductance_us`` at every corner
   * - 11
     - An untrimmed Cnc moves the calibrated bandwidth.
     - minor
     - Cnc has its own bank on the same code. Its law has a larger fixed share than the other
       banks (see R2), and the replica was set against the filter's own codes, so the effect on
       the calibrated bandwidth is in the bandwidth rows.
     - ``response.bw_mhz`` at every corner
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
       tone is 1.8 to 4.8 dB below the 20 MHz tone, the drop of a calibrated response between
       162 and 138 MHz on the current core.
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
   * - R1
     - ``bias_ok`` never rose at ff, 1.98 V, -40 C: the detector's fixed pull-up grew with supply,
       fast process and cold while the core current did not, so the search never started.
     - serious
     - The detector compares two currents that both follow the core: one finger of the core's
       diode against a replica of the core's degenerated device through a mirror, so it trips at
       68 to 76% of the core's own current at every locked and crossed corner (startup bench,
       2026-12-20).
     - rows ``bias_ok_startup`` (``startup.start_ok_us``) and ``bias_ok_trip``
       (``startup.trip_pct``) of this project; ``doc/notes/bias-ok-detector.md``
   * - R2
     - The search ended at code 0 at ss, 1.62 V, 85 C, the fast cold corner needed a code above
       15, and ss_cold held 28 dB at 600 MHz by 0.6 dB on the schematic, with the drawn core
       still to cost more.
     - serious
     - Wider bank law (four fixed units of a larger unit), narrower common-gate devices, a
       stronger negative capacitance with a flatter Cnc law, and a layout that keeps gp and gn
       off other nets. Attempts and figures are in ``doc/notes/slow-corner-attenuation.md``
       and ``doc/notes/trim-law-crossed-corners.md``.
     - row ``calibrated_code`` (2 to 13) of this project; ``response.att600_db`` at every corner
       on the extracted core; ``doc/crossed.md``
   * - R3
     - A ``bias_ok`` dropout during the search gave ``cal_done`` with a wrong code (0011 for
       0110), and a dropout in the settling wait did not restart the 16 cycles.
     - serious
     - The synchronised ``bias_ok`` falling before ``cal_done`` resets the sequence (trim 1000,
       settling count, replica precharge, comparator clock) through a falling-edge flop.
     - ``tests/sar`` dropout cases, on the RTL and on the mapped netlist
   * - R4
     - The headroom bench missed the device with the least margin (the output loop's sink xnc,
       15 mV at ss_cold) and listed neither the loop mirror, the fixed source nor the amplifiers.
     - serious
     - Every device of the filter whose saturation the function needs is probed. The loop mirror
       and the fixed mirror were widened and the amplifier's fold pfets made three times wider.
       Device probes cannot name an extracted device, so the bench biases a copy of each device
       at its terminal voltages and reads the copy's Vdsat.
     - rows ``headroom`` and ``headroom_vocm_high`` (50 mV or more) of this project
   * - R5
     - The locked peaking figure was only the droop from 1 to 20 MHz in every typical run, so the
       mismatch run showed nothing of the Q spread.
     - minor
     - ``response.resonance_db`` (greatest gain above 20 MHz up to the bandwidth, above the
       20 MHz gain) is printed beside the locked figure, and it and the calibrated bandwidth are
       held in every mismatch sample on the same runs.
     - rows ``resonance``, ``resonance_mismatch`` and ``bandwidth_mismatch`` of this project
   * - R6
     - The figure tests passed with the wrong loop margin picked, a voltage injection where the
       bench injects current, a 1 MHz reference, linear interpolation, and nan or short rows.
     - minor
     - A test for each, with data shaped like its bench's.
     - ``tests/test_figures.py``
   * - R7
     - At vocm = 1.1 V bandwidth, peaking and headroom were not judged, and the common-mode,
       stability and kick benches were fixed at 1.0 V.
     - minor
     - Every bench takes vocm as a parameter, and rows repeat bandwidth, peaking, headroom, the
       loop margin, the input conductance and the kick residual at 1.1 V.
     - rows ``*_vocm_high`` of this project
   * - R8
     - The power bench never checked the search's code, the README's run time disagreed with a
       clean-clone CI, and the reset test's pending reason was wrong.
     - minor
     - The power bench prints the code and a row holds it; the README's CPU figure is that of a
       clean-clone CI; the pending reason names what is missing.
     - row ``power_code`` of this project; the README
   * - C1
     - The locked corners leave out the crossings that the supply, temperature and process
       ranges allow.
     - serious
     - ``make crossed`` runs every short bench and the calibrated ones at ten crossed corners,
       passives crossed against the transistors too, and writes ``doc/crossed.md``.
     - ``doc/crossed.md``
   * - V1
     - Wiring resistance of the first drawn core: with an RC extraction the calibrated bandwidth
       fell from 146.6 to 128.5 MHz at tt (18 ohm from inp to the Cin top plates), while the
       replica, a schematic, kept its code.
     - serious
     - Core redrawn three times (``doc/notes/core-symmetry.md``). inp to the Cin top plates now
       under 0.5 ohm, to the common-gate sources 0.91 ohm (from 10.0), the vss return between the Cin banks 2.1 ohm (from 9.6).
       A net-by-net short of the RC netlist (``doc/notes/rc-bandwidth.md``) found the loss in
       the input nets (common-gate and diode sources) and the banks' vss return and lower
       plates, not in the gates. The RC netlist still reads 1.5 to 2.5% below the
       capacitance-only one, against the 1% budget; every locked row holds on it.
     - ``make rc-check`` (``doc/rc-check.md``); pending row ``rc_check_bandwidth`` while the
       1% budget is missed
   * - V2
     - The halves were not mirror images: inp/inn 101.9/86.1 fF, outp/outn 16.6/6.1 fF, every
       Cnc lower plate on sn, and 10 mV of supply ripple made a differential input current
       50 dB below a 10 uA signal.
     - serious
     - One symmetry axis, banks mirrored in the outer columns, Cnc as two anti-parallel half
       banks. Every pair is within 2% to vss. The ripple bench gives 72.4 dB or more at 20 MHz and 114.8 dB or more at 1 MHz with no mismatch at the three corners.
     - rows ``ripple_1mhz`` and ``ripple_20mhz`` (60 dB or more, no mismatch) at the three
       corners; row ``ripple_20mhz_mismatch`` prints two fixed mismatch samples
   * - V3
     - The biquad's 0.127 mm2 was half empty tiles and routing channel.
     - minor
     - Denser banks over their switch rows and narrow trunks: 0.0995 mm2 (83,593 and 15,909 um2) for both blocks.
     - ``signoff run`` of ``signoff/alabq_biquad.toml`` and ``signoff/alabq_ncap.toml``
       (area figures, DRC, LVS)
   * - V4
     - The output common-mode loop had 4 to 6 dB of DC gain, so the 500 ohm load held the
       outputs, and it ran out of range at ss, 1.62 V, 85 C with low resistors and capacitors.
     - serious
     - Folded error amplifier with a mirror load (44 dB of loop gain), error pair sized for
       about 0.6 mV of offset sigma, loop sink in two fingers for headroom at that corner
       (``doc/notes/output-loop-gain.md``).
     - rows ``cmfb_loop_gain``, ``cmfb_loop_gain_vocm_high``, ``cmfb_load_current``,
       ``cmfb_load_current_mismatch``; ``make crossed``
   * - V5
     - Three crossed-corner misses: 27.99 dB at ss, 1.62 V, 85 C (code 2 at 156 MHz), 137.6 MHz at
       ss, 1.62 V, -40 C with low passives (code 12), and the output loop at ss, 1.62 V, 85 C with
       low passives.
     - serious
     - The first two came from the replica's all-MIM capacitance, which follows the kit's MIM
       corner (1.32 between high and low) further than the filter's partly device capacitance:
       its fixed share is now a gate capacitor (``doc/notes/replica-mim-share.md``). The third is
       V4.
     - ``doc/crossed.md``
   * - V6
     - Large blockers compressed the 20 MHz gain on transistors (1 dB at 3.6 mA of 600 MHz at tt,
       2.4 mA at ss_cold), while the model records claimed no compression up to 5 mA.
     - serious
     - The input common mode fell under the blocker and the input loop ran out of range. An
       input amplifier with a slow integrating path and input sources held the common mode but
       not the gain (``doc/notes/input-loop-blockers.md``), so the diode-loaded amplifier is
       kept. The 100 MHz row holds at every corner (0.54 dB at ss_cold). The 600 MHz row misses
       at ss_cold (3.59 dB), where the fall of the common-gate mean current under the swing sets
       it, and stays pending (``doc/notes/blocker-compression.md``). The model records now say
       that their compression is the model's claim.
     - rows ``blocker_600`` and ``blocker_100`` at the three corners; ``make blocker-records``
   * - V7
     - Five of ten mutations of the figure code survived the tests, read_pairs accepted nan and
       cal_done = nan passed the channel guard.
     - minor
     - Bench-shaped cases for each, nan and inf refused, the guard written to refuse nan.
     - ``tests/test_figures.py``, ``tests/test_figure_mutants.py`` (each mutation as a patch on
       a copy)
   * - V8
     - A settling count one short and a one-flop bias_ok synchroniser passed all 62 logic cases.
     - serious
     - The logic bench requires cal_done on exactly the 38th edge after bias_ok.
     - row ``logic_bench``; ``tests/faults/sar_settle_short.patch`` and
       ``tests/faults/sar_sync_one_flop.patch`` as planted faults and in
       ``tests/test_sar_bench.py``
   * - V9
     - The flow's slacks were taken without checking that the routed nets carry parasitics.
     - minor
     - The flow figures fail when any driver other than a clock-tree dummy load is unannotated.
     - ``tests/test_flow_figures.py``; the flow bench
   * - V10
     - The model shipped A3 = -9.6e4 against a tt fit of -1.178e5, so its IM3 read 1.8 dB
       optimistic, and nothing tied the defaults to the fit.
     - minor
     - Defaults in one package, set to the tt fit; the model bench prints their largest
       difference from its own fit.
     - row ``model_defaults`` (3% or less at tt)
   * - V11
     - The curves came from three different runs, and a caption described a search the curve
       did not show.
     - minor
     - ``make plots`` draws every curve and the model records from one sign-off run, prints that
       run on each curve and in its PNG text, and ``make datasheet`` refuses a curve from
       another run.
     - ``tests/test_curves.py``; ``doc/datasheet.md``
   * - V12
     - Documents named no output load, read Rs per input, gave vocm from 0.9 V.
     - serious
     - They name the 500 ohm, 1 pF load, Rs across the inputs and vocm 1.0 to 1.1 V.
     - sign-off run at 8be5c94; ``make source-range``
   * - 13
     - The 200 MHz range's trim runs out if the range removes only trimmed capacitance.
     - serious
     - The plan takes the range's capacitance mostly from the fixed units and keeps the step
       no larger than 7%. The second range is not built yet.
     - the wide range's calibrated-code and attenuation rows, when the range is built
   * - 14
     - With real loop gain, the loop's offset sets the output common-mode current into the next
       stage's 500 ohm: 1 mV gives 2 uA, and the landed error pair had about 1.7 mV of sigma.
     - serious
     - Error pair of 80/2 um lvt at 5 uA each, a long mirror load and a resistor that levels the
       pair's drains (``doc/notes/output-loop-gain.md``): 0.81 uA or less at the three corners and 3.41 uA or less over the 20 samples.
     - rows ``cmfb_load_current`` (three corners) and ``cmfb_load_current_mismatch`` (20
       samples), 5 uA or less
   * - 15
     - The RC budget was wider than the bandwidth margin: the worst mismatch sample sat 1.8% above
       the 138 MHz floor, and the sign-off stays capacitance-only.
     - serious
     - Wiring cut as in V1, and the search recentred by V5's replica change, which moved the
       worst of the 20 samples to 142.2 MHz.
     - ``make rc-check``; row ``bandwidth_mismatch``
   * - 16
     - A shadow register loaded as cal_done rises would take the code before the last decision.
     - serious
     - The filter is to take the search's final code with the last decision included. The request
       pin and the shadow code are not built yet, and the logic still drives the filter's trim
       lines directly, so no register takes the code early.
     - the logic bench's cases for both last decisions, when the shadow code is built
   * - 17
     - The CI budget did not close with a second range.
     - serious
     - Calibrated benches that measure no start-up ramp the supply in 0.2 us, which left every
       code unchanged. Timing the search under d_cosim waits for the second range.
     - the README's CPU figure of a clean-clone CI
