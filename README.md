# alabq

alabq is a baseband channel-select filter for current-mode receivers on SkyWater SKY130. It takes
the differential current of a 25% duty-cycle passive mixer and returns a filtered current with a
-3 dB bandwidth of 150 MHz. The core is a regulated common-gate biquad whose cross-coupled diodes
set its bias and double its gain. A cross-coupled NMOS pair with a trimmed MIM capacitor between
its sources adds a negative capacitance at the input, which raises Q and steepens the roll-off
towards 600 MHz. A replica integrator, a StrongARM comparator and a 4-bit successive-approximation
search set the capacitor trim code against the 20 MHz bench clock once after reset.

```
            vdd                                   vocm (1.0 to 1.1 V)
             |                                        |
 inp/inn --+-[ biquad: CG pair, x-coupled diodes ]--- outp/outn --> next stage
  (mixer)  |   [ trim banks C', Cin, Cnc (trim<3:0>) ]|
           +-[ ncap ]        [ cmfb in ]  [ cmfb out ]-+
                   bias --> all blocks, bias_ok --> sar
   clk, rst_n --> [ sar ] --trim<3:0>--> biquad, ncap, replica
                    ^  |--replica and comparator controls, cal_en
                    |  v
            [ comparator ] <-- [ replica: gm copy -> trim bank copies ]
```

## Getting started

You need a machine with the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, Yosys with
read_slang, Icarus Verilog, Magic, Netgen, OpenROAD with OpenSTA (`openroad`, `sta`) and the
OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with NumPy and the klayout module
(`$PYTHON_EXE`, or `python3 -m pip install klayout`), and the `signoff` command, which is the
project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

Two commands do all the work:

```
make channel    # the whole channel at tt: calibration search, then a 20 MHz tone
make test       # builds from source, runs the project's tests and signoff run on every configuration
```

`make channel` draws and extracts the core, synthesises the logic, and prints the trim code that
the search found, when `cal_done` rose and the tone gain. `make test` is what CI runs (`.ci/run`
first installs the packages it needs).

Other targets:

| Target | What it does |
|---|---|
| `make sar` | synthesises the logic to sky130_fd_sc_hd and writes its SPICE view |
| `make layout` | draws the biquad and the negative capacitance into `build/layout/` and `doc/core.png` |
| `make extracted` | extracts both drawn blocks and merges their fingers for the channel benches |
| `make sim BENCH=response CORNER=ss_cold` | runs one bench at one corner |
| `make flow` | takes the logic through the OpenROAD flow and prints its route and timing figures |
| `make slow-ramp` | the calibration path with a 100 us supply ramp, reset released as vdd passes 1.4 V |
| `make crossed` | the short and calibrated benches at the crossed corners, into `doc/crossed.md` |
| `make source-range` | every figure at tt over a grid of mixer source resistance and capacitance |
| `make rc-check` | extracts the core with wiring resistance, solves each signal net's resistor network and compares the RC and capacitance-only netlists at tt, ss_cold and ff_hot, into `doc/rc-check.md` |
| `make blocker-records` | the 20 MHz gain under a 600 MHz and a 100 MHz blocker of rising amplitude on transistors at three corners, with the 1 dB points, into `doc/blocker-records.md` |
| `make model-records` | fits the model at three corners, then records its tone sweep and blocker compression in `doc/model-records.md` |
| `make plots RUN="..."` | the PNG curves in `doc/` and the model records, all from the last sign-off run, which RUN names on every curve |
| `make datasheet RUN="..."` | `doc/datasheet.md` from the last sign-off run; it refuses curves that name another run |
| `make clean` | removes `build/` |

## Results

Every figure below comes from `signoff run signoff/alabq.toml` in a clean clone's `.ci/run` of
2026-12-21 at commit a6a1ed9, which ended with `SIGNOFF PASS` on all three configurations.
The biquad and the negative capacitance are simulated from their extracted layout (capacitance
only, fingers merged), and the bias, common-mode amplifiers, replica, comparator and logic from
their schematics with estimated wire loads. signoff's own table calls such mixed runs
"schematic". The start-up rows simulate the bias alone, and the model rows come from the
real-number model with the parameters fitted at that corner. Each calibrated figure is taken
after the deck's own search at that corner, which ended at trim code 7 at tt, 3 at ss_cold and
12 at ff_hot.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| -3 dB bandwidth, calibrated (MHz) | 138 to 162 | 146.6 | 146.1 | 146.2 |
| -3 dB bandwidth at code 8, uncalibrated (MHz) | reported | 138.9 | 106.8 | 173.8 |
| attenuation at 600 MHz (dB) | 28 or more | 32.5 | 29.9 | 33.5 |
| in-band peaking (dB) | 1.0 or less | 0.09 | 0.09 | 0.09 |
| peaking over 20 mismatch samples (dB) | 1.0 or less | 0.079 to 0.096 | | |
| calibrated bandwidth over 20 mismatch samples (MHz) | 138 to 162 | 140.5 to 159.2 | | |
| gain at 20 MHz (dB) | -1.5 to 1.5 | -0.92 | -1.06 | -0.83 |
| IM3, 2 x 40 uA at 20 and 25 MHz (dBc) | -45 or less | -79.6 | -77.1 | -80.8 |
| input noise at 10 MHz (pA/rtHz) | 15 or less | 12.3 | 10.0 | 14.5 |
| power with calibration at rest (mW) | 7.2 or less | 3.48 | | |
| whole channel, 20 MHz tone gain after the search (dB) | -1.5 to 1.5 | -0.92 | -1.06 | -0.83 |
| bias start-up after the supply ramp (us) | 5 or less | 0.20 | 0.47 | 0.10 |
| bias_ok high after the supply ramp (us) | 5 or less | 0.37 | 0.65 | 0.25 |
| bias_ok trip point, of the core's settled current (%) | 55 to 90 | 70.7 | 76.0 | 68.3 |
| least input conductance, source removed (uS) | 0 or more | 1110 | 810 | 1359 |
| kick residual 50 to 100 ns after (%) | 1 or less | 0.003 | 0.015 | 0.003 |
| common-mode loop phase margin (deg) | 45 or more | 70.9 | 78.7 | 71.8 |
| least Vds - Vdsat in the filter (mV) | 50 or more | 85.8 | 78.2 | 82.3 |
| calibrated code | 2 to 13 | 7 | 3 | 12 |
| bandwidth with vocm = 1.1 V (MHz) | 138 to 162 | 151.0 | 150.1 | 151.3 |
| gain at 20 MHz with vocm = 1.1 V (dB) | -1.5 to 1.5 | -0.89 | -1.03 | -0.80 |
| IM3 with vocm = 1.1 V (dBc) | -45 or less | -84.3 | -80.6 | -86.2 |
| common-mode loop phase margin with vocm = 1.1 V (deg) | 45 or more | 67.8 | 73.9 | 69.0 |
| model bandwidth against the transistors, worst of 16 codes (%) | 5 or less | 2.26 | 2.15 | 1.55 |
| code of the model's own search | 2 to 13 | 7 | 3 | 12 |
| model bandwidth at that code (MHz) | 138 to 162 | 144.8 | 145.4 | 148.0 |
| model's code against a search on the transistor replica's decisions | equal | equal | equal | equal |
| logic bench failures, RTL and netlist | 0 | 0 | | |
| logic bench cases run, RTL and netlist | 62 or more | 62 | | |
| output bits unknown after reset, RTL and netlist | 0 | 0 | | |
| searches after the reset test's releases that did not finish | 0 | 0 | | |
| route violations, worst setup and hold slack (ns) | 0, 0 or more | 0, 4.275, 0.154 | | |

Every row is met. The calibrated bandwidth over mismatch has the thinnest margin (140.5 MHz in
one sample, `doc/notes/bandwidth-mismatch.md`), and the noise at ff_hot is 0.5 pA/rtHz inside its
limit. Peaking, resonance, headroom, input conductance and kick residual at vocm = 1.1 V are also
held and met (`doc/datasheet.md`). The resonance alone,
without the droop below 20 MHz, is at most 0.06 dB at the three corners and 0 in every mismatch
sample.

The stretch goals are not both reached. IM3 is far below -55 dBc, but the 600 MHz attenuation
reaches 33 dB only at ff_hot (29.9 to 33.5 dB over the corners). Above about 1 GHz the response
flattens between -34 and -39 dB, where the common-gate devices couple the input straight to the
output.

![Calibrated response at the three corners](doc/response_corners.png)

![Calibrated and uncalibrated response at tt](doc/response_tt.png)

![Whole channel at tt after the search](doc/channel_tt.png)

The curves come from the same run (`make plots`). The datasheet table with every row at every
corner, with its source, is `doc/datasheet.md`, written by `make datasheet` from that run.

## Layout

![Core layout: alabq_biquad (left) and alabq_ncap (right)](doc/core.png)

`layout/core.py` draws both blocks with klayout.db, each mirrored about one vertical axis. The
trim banks stand in the two outer columns, the p-side banks on the left, each an array of equal
MIM units over a low row of its switches, with a met4 plate on its lower-plate nets. The devices
sit on the axis between two mirrored channels of met3 trunks, and every port is on the bottom
edge. The common-gate devices share four isolated p-wells with the cross-coupled diodes in an
A B / B A arrangement, each well holding the devices whose body is one input. The
negative-capacitance pair sits in four wells the same way, with dummy fingers at its ends, and
Cnc is two anti-parallel half banks, so that sp and sn carry the same plates. A met4 plate under
the wells joins the two Cin banks' vss, and the input straps are copied in met3 and met4 to
their trunks. Both blocks pass DRC (KLayout and Magic) and LVS in their own configurations,
`signoff/alabq_biquad.toml` and `signoff/alabq_ncap.toml`, each with one row on the block alone.

| Figure | Value |
|---|---|
| alabq_biquad | 301.9 x 276.9 um, @BQAREA@ um2 |
| alabq_ncap | 203.0 x 78.4 um, 15,909 um2 |
| both blocks | @COREAREA@ mm2 (budget 0.10) |
| capacitance to vss of each pair (inp/inn, gp/gn, outp/outn, sop/son, sp/sn) | within 1.9% |
| series resistance, inp to the Cin top plates / common-gate sources / diode sources | @RSER@ |

The areas come from `signoff run` on the two block configurations at commit @LAYCOMMIT@, and the
capacitances and resistances from a capacitance-only and an RC extraction of the same drawing
(`doc/notes/core-symmetry.md`).

## Wiring resistance

The sign-off simulates the capacitance-only extraction. `make rc-check` extracts both blocks
again with wiring resistance, solves each signal net's resistor network, and runs the
calibrated response, .noise and two-tone benches at tt, ss_cold and ff_hot on both netlists
with each corner's searched code held (the replica does not see the filter's wiring, so the
code is the same on both). @RCSUMMARY@

@RCTABLE@

The channel configuration simulates the extraction with each device's fingers merged into one
multi-finger device (`scripts/merge_fingers.py`). Every wiring capacitance that Magic extracts is
kept. The merged netlist makes the calibrated benches about twice as fast as the per-finger one
and reads the slow-corner attenuation about 0.2 dB lower.

## Real-number model

`model/alabq_channel.sv` models the whole channel for top-level simulations. It runs in Icarus
(`iverilog -g2012`) at a fixed time step and has the ports of alabq_channel, with currents and
voltages as reals.

| Port | Type | Use |
|---|---|---|
| vdd, vss | real, V | supply; the core current follows vdd above 1.1 V and is settled from 1.5 V |
| inp, inn | real, A | mixer current into each pin; the model takes (inp - inn) / 2 |
| outp, outn | real, A | signal current out of each pin, outn = -outp |
| vocm | real, V | not used by the model |
| clk, rst_n | logic | bench clock and the search's reset |
| cal_done | logic | high once the trim code is set |

alabq_channel holds alabq_channel_analog and the search logic, `rtl/alabq_sar.sv`. The analog
part steps the biquad y'' + (w0 / Q) y' + w0^2 y = G w0^2 u by the trapezoidal rule, with w0
prewarped so that the pole frequency does not depend on the step. The input u carries white
noise from a seeded generator, so runs repeat, and the output y + a3 y^3 is limited at the
output sources' 650 uA. The trim code moves f0 as 1 / f0^2 ~ 1 + T1 (code - 8) + T2 (code - 8)^2,
because both trimmed capacitors have a fixed share of their own. The calibration path follows
the phases of the logic: the precharge leaves the replica VREF below the threshold, rep_int
integrates at REP_RATE / (1 + REP_LSB (code - 8)) with its offset current reversed while
rep_chop is high, the swing stops at REP_MAX, and the comparator decides on the rising edge of
cmp_clk with its own offset. bias_ok rises at 72% of the settled core current.

| Parameter | Meaning | Set by |
|---|---|---|
| GAIN, F0_HZ, Q, Q_SLOPE | in-band gain, pole frequency and Q at code 8, change of Q per code | fit |
| TRIM_LSB, TRIM_CURVE | trim law, first- and second-order terms | fit |
| NOISE_PA | input noise density (pA/rtHz), the transistors' figure at 10 MHz | fit |
| A3 | third-order coefficient on the output current (1/A^2) | fit |
| REP_RATE, REP_LSB, VREF, REP_MAX | replica rate at code 8 and its step per code, threshold, swing limit | fit |
| REP_OFFSET, CMP_OFFSET, SPREAD | replica offset current, comparator offset, RC spread of f0 and the replica together | bench, 0 by default |
| I_MAX, BIAS_TAU, BIAS_TRIP, VDD_FULL, VDD_OFF | output limit, bias time constant and trip, supply range of the core current | design values |
| DT, SEED | time step (100 ps) and noise seed | user |

The defaults are the fit at tt, written once in the package `alabq_channel_fit` at the top of
the model file. The model bench compares them with its own fit at tt and prints the largest
difference, which the row `model_defaults` holds to 3%; when the fit moves, the bench writes a
new package into its run folder to copy over the old one. A bench can set the variables `spread`, `rep_offset`,
`cmp_offset`, `noise_pa`, `a3` and `seed` through the hierarchy, and can call `decision(code)`,
`f0_hz(code)` and `bw_hz(code)`.

The bench `model` (`benches/model.py`) fits the parameters at each corner from block runs of the
extracted filter and the schematic replica, in one ngspice run through signoff's header and
netlist: the AC response at every code (biquad fits at codes 2, 8 and 13), .noise at 10 MHz at
code 8, 310 ns of two 40 uA tones at code 8, and the replica's end voltage at every code. It then
measures the model's bandwidth from its own tones in Icarus at all 16 codes and compares it with
the transistors'. The worst error is `model.bw_error_pct`, held to 5% by the row
`model_bandwidth`. The model's own search, with the RTL, gives `model.cal_code` and
`model.cal_bw_mhz`, which the project's rows `model_calibrated_code` and
`model_calibrated_bandwidth` hold to 2 to 13 and 138 to 162 MHz. The bench also runs a search
on the transistor replica's own end voltages, and the row `model_code_agreement` requires the
model's search to end on the same code. The fitted parameters of every
corner are in the datasheet, and `doc/notes/model-fit.md` tells how the fit came to its form.

The table gives the model bench's figures from the sign-off run of the Results (commit
a6a1ed9). The datasheet lists every fitted parameter at each corner.

| Corner | f0 at code 8 (MHz) | Q | Noise (pA/rtHz) | Worst bandwidth error (%) | Model's code | Transistors' code |
|---|---|---|---|---|---|---|
| tt | 124.2 | 0.80 | 12.3 | 2.26 | 7 | 7 |
| ss_cold | 96.0 | 0.80 | 10.0 | 2.15 | 3 | 3 |
| ff_hot | 161.2 | 0.77 | 14.5 | 1.55 | 12 | 12 |

The model is held to the transistors on its bandwidth. Above the band its second-order roll-off
gives 3 to 8 dB less attenuation at 600 MHz than the transistors, and above about 1 GHz it falls
below their flat -34 to -39 dB. Its input noise is white at the transistors' 10 MHz figure,
which at tt they hold within 12% from 1 to 30 MHz, and toward the band edge their input-referred
noise rises (16 pA/rtHz at 100 MHz at tt). The blocker compression that the model predicts has
not been simulated on the transistors. `make model-records` records the model's tone sweep from
1 MHz to 2 GHz and its compression under a blocker at 100 and 600 MHz at the three corners
(`doc/model-records.md`).

![Model tone sweep against the transistors](doc/model_sweep.png)

## Logic benches

Two sign-off benches check the search logic in Icarus, each on the RTL and on a netlist that
`scripts/sar_bench.py` synthesises from it to sky130_fd_sc_hd in its own run folder, simulated
with the kit's functional cell models. The planted logic fault therefore reaches both views.

The bench `logic` runs the search around the model over RC spreads of -30% to +30%, comparator
and replica offsets of 0.3 to 3 codes, and supply dips that drop bias_ok before the search, in
each bit's trial and after cal_done, 31 cases in each view. The expected code is the one an
ideal search finds from the model's `decision` function. A case passes when the search ends on
that code, cal_done rises once on exactly the 38th clock edge after the last rise of bias_ok,
cal_en falls after the last decision, every dropout before cal_done restarts the search and a
dropout after it changes nothing. A missed case is printed by name and counted in
`logic.failures`, and the row `logic_cases` requires all 62 cases to have run.

The bench `reset` holds rst_n low with clk, bias_ok and cmp unknown, then releases it into
searches, and counts the output bits seen X or Z in the middle of each clock phase from the
first clock edge (`reset.unknown_outputs`). The row `reset_calibrations` requires every search
after a release to reach cal_done. `make unit` runs it too.

Both benches met their rows in the sign-off run of the Results (commit a6a1ed9).

| Bench | Figure | Value |
|---|---|---|
| logic | `logic.failures`, RTL and netlist | 0 of 31 cases in each view |
| reset | `reset.unknown_outputs`, RTL and netlist | 0 |

## Flow

`make flow` takes the calibration logic through the OpenROAD flow (ORFS) on sky130hd with
`scripts/flow.sh`. The flow reads `rtl/alabq_sar.sv` with the configuration and constraints in
`flow/`, places the logic in a 60 x 60 um die, repairs it at a slow and a fast corner, routes it
and writes the finished design to `build/flow/`. The script then times the routed netlist with
its extracted parasitics in OpenSTA, one corner at a time, and prints the three figures of the
bench `flow`. It also checks that the routed block has the ports and registers of the SPICE view
that the other benches simulate, and gives no figures if it does not. The slacks count only
when OpenSTA has annotated every routed net with parasitics: the script fails if any driver is
left without them, except the clock tree's dummy loads (`clkloadN/Y`), which drive no net.

The slow corner is ss at 1.60 V and -40 C, because at that supply the cells are slower cold than
hot. The fast corner is ff at 1.95 V and -40 C, the highest supply that the kit has a view for.
Both are timed with a 5% derate, early and late. You need openroad, yosys and sta on the path,
with `FLOW_HOME` set to the flow folder of ORFS and `PDK_ROOT` to the folder that holds sky130A.
The script uses two cores unless `NUM_CORES` is set, and starts from an empty `build/flow/` on
every run.

| Figure | Limit | Value |
|---|---|---|
| detailed-route DRC violations | 0 | 0 |
| worst setup slack of the slow and fast corners (ns) | 0 or more | 4.275 |
| worst hold slack of the slow and fast corners (ns) | 0 or more | 0.154 |

The figures come from `signoff sim signoff/alabq.toml flow --corner tt` of 2026-12-21 at commit
f730d3f, which took 1.7 CPU minutes (user 88.9 s, sys 13.1 s) and 1.3 minutes of wall time.
Earlier runs of the same flow took up to 2.3 CPU minutes while other jobs shared the machine.
The setup figure is the 5 ns bound on bias_ok into its synchroniser at the slow corner, and the
paths timed against the 50 ns clock keep 22.6 ns or more. The hold figure is the settling count's
shift register at the fast corner, after the flow's hold repair with a 0.1 ns margin.

## Calibration

After rst_n rises the logic waits for bias_ok, then 16 cycles, and searches the four trim bits
against the replica. cal_done rises 38 cycles after bias_ok, and the replica and comparator then
turn off. With the benches' 1 us supply ramp cal_done rises 1.9 to 2.3 us after the ramp at the
locked corners (whole-channel runs of the sign-off). A drop of bias_ok before cal_done restarts
the whole sequence. The search ends two or more codes from either end at every locked corner
(3 at ss_cold, 7 at tt, 12 at ff_hot) and one or more at every crossed corner (2 to 13,
`doc/crossed.md`). One trim step moves the bandwidth by about 7% at tt.

`make slow-ramp` runs the calibration path alone, with the filter's bias inputs loaded, under a
100 us supply ramp, with rst_n released as vdd passes 1.4 V (77.8 us). bias_ok was already high
(74.0 us), so the search started at once, and cal_done rose at 79.7 us, 20.3 us before the ramp
ended, on code 5. A steady 1.8 V gives code 7, so a search run at 1.4 V leaves the filter about
two steps fast. Release rst_n only once vdd is within 1.62 to 1.98 V
(`doc/notes/slow-ramp-calibration.md`). The figures come from `make slow-ramp` of 2026-12-21 at
commit 8f3bdf0 (21.3 CPU minutes).

## Crossed corners

`make crossed` runs every short bench and the calibrated response, noise and intermodulation
benches at ten crossings of the process, supply, temperature and passive corners, each at both
ends of the vocm range, and writes `doc/crossed.md`. Three of its figures miss:

- ss, 1.62 V, 85 C: 600 MHz attenuation 27.99 dB, because the search ends on code 2 at
  156 MHz. The filter reaches 28 dB there below about 155 MHz.
- ss, 1.62 V, -40 C with low resistors and capacitors: bandwidth 137.6 MHz on code 12, one code
  slow.
- ss, 1.62 V, 85 C with low resistors and capacitors: the output common-mode loop runs out of
  range (its sink xnc keeps 4.7 mV of Vds - Vdsat), so the bench finds no loop gain above 1 and
  gives no phase margin. The outputs still sit within 20 mV of vocm. Widening xnc restored the
  margin but moved the outputs 80 mV below vocm, because the loop's DC gain is low (about 5 dB at
  tt), so that change was not kept.

IM3 at vocm = 1.1 V rises to about -64 dBc at the hot, low-supply crossings, still 19 dB inside
the limit. The figures come from `make crossed` of 2026-12-21 at commit 8f3bdf0.

## Mixer source range

Every row holds at tt with the calibrated code for a mixer source resistance from 1 to 4 kOhm
and a capacitance from 0.5 to 2 pF per input (`make source-range`, 2026-12-21 at commit 8f3bdf0,
`doc/source-range.md`). At 500 Ohm the gain at 20 MHz falls to -1.6 dB, because the source then
takes a larger share of the signal current, and the bandwidth falls under 138 MHz from 1 pF up.
Peaking grows with the source resistance, to 0.86 dB at 4 kOhm, since the source damps the
input node less. Noise, IM3 and the kick residual hardly move over the grid.

## Open items

Every part of the specification is built, and every row of `signoff/alabq.toml` is met at the
three corners. `signoff/pending` holds the three figures of the crossed corners that miss (see
Crossed corners). They are no rows of the sign-off, whose corners are tt, ss_cold and ff_hot,
so they stand under keys of the project's own, and CI prints them with every run.

## CPU time

A clean clone's `.ci/run` (installs, synthesis, layout, extraction, the project's tests and
`signoff run` on the three configurations) took 18.3 minutes of wall time on 8 cores and
113.7 CPU minutes (user 112.3, sys 1.4), measured with `time` and an empty HOME on 2026-12-21 at
commit a6a1ed9. The channel configuration runs ngspice with KLU, which takes about a quarter
off the calibration transients (`doc/notes/ci-time.md`). Before KLU, three clean-clone runs of
nearly the same work on the same machine took 95.6, 131.3 and 144.4 CPU minutes, so allow for a
spread of that size. On a 2-core machine expect 50 to 70 minutes. Most of it is the calibration
search that starts each calibrated run: the response bench alone runs 26 times (three corners at
two vocm values and 20 mismatch samples). The faults check took about 2.5 minutes of wall time
in that run. It reruns the start-up bench and the model bench at three corners and the logic
bench once, one for each planted circuit or logic fault.

CPU minutes of one `signoff sim` of each bench at tt on 2026-12-21 (commit bd9f10a, before KLU),
user plus sys, while other runs shared the machine. Benches with a vocm = 1.1 V row run twice, and the
figure is for both runs.

| Bench | Runs at tt | CPU minutes |
|---|---|---|
| response (search, then two AC sweeps) | 2 | 4.4 |
| intermod (search, then 410 ns of two tones) | 2 | 5.7 |
| noise (search, then .noise) | 1 | 2.0 |
| channel (whole channel, tones after the search) | 1 | 4.1 |
| power (whole channel at rest) | 1 | 2.8 |
| startup (three runs) | 1 | 0.10 |
| stability | 2 | 0.24 |
| kick | 2 | 0.38 |
| cmfb | 2 | 0.23 |
| headroom | 2 | 0.22 |

The benches added since then, on 2026-12-21: the model bench takes 1.1 to 1.4 CPU minutes a
corner (one ngspice run of the blocks, then the model in Icarus; `signoff sim` at tt and ff_hot
on patched copies of 6f7e631 and 8e3c177), the logic bench about 0.7 (both views, its own log in
the sign-off run at 0a2865a), the reset bench under 0.1 (same run) and the flow 1.7 to 2.3 (see
Flow).

Each search transient now ends 50 ns after cal_done rises, and the intermodulation tones run
410 ns at a 0.1 ns step with the tighter tolerance set for the tones alone. The channel
configuration simulates the extracted core with its fingers merged, which halves the time of a
calibrated run against Magic's one device a finger.

## Planted faults

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/ncap_tail_lvt.patch` | the negative capacitance's tails are drawn without lvtn, so they extract as nfet_01v8 | LVS of `alabq_ncap` |
| `tests/faults/bias_ok_pullup.patch` | the bias_ok pull-up keeps the one-finger size of the diode it was copied from, so bias_ok rises near a quarter of the core current | row `bias_ok_trip` |
| `tests/faults/replica_tail_copy.patch` | the replica's tail keeps the four-finger size of the diode it was copied from, so the replica integrates a third too fast and the search lands on a slow code | row `model_calibrated_bandwidth` |
| `tests/faults/sar_restart_after_done.patch` | the search's restart is released by bias_ok alone, so a supply dip after cal_done clears the code | row `logic_bench` |
| `tests/faults/sar_settle_short.patch` | the settling count decodes one state early, so cal_done rises 37 edges after bias_ok | row `logic_bench` |
| `tests/faults/sar_sync_one_flop.patch` | both bias_ok synchroniser bits load bias_ok, one flop in effect | row `logic_bench` |

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE; `filter.sp` and `channel.sp` are the parents |
| `rtl/` | the calibration logic in SystemVerilog |
| `model/` | the real-number model of the channel in SystemVerilog |
| `flow/` | the OpenROAD flow configuration and the timing constraints of the logic |
| `layout/` | the klayout.db script that draws the core |
| `benches/` | ngspice decks, one figure group each, and `figures.py`, which turns their data into figures |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `scripts/` | synthesis, netlist, flow, layout-extraction, crossed-corner and datasheet scripts |
| `tests/` | tests of the logic and of the figure code, and the planted faults |
| `doc/` | block ports, datasheet, design review, crossed corners, design notes and plots |
