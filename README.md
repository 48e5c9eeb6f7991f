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
2026-12-21 at commit 8be5c94, with an empty HOME. The mixer is a current source with 1 kOhm
across the inputs and 1 pF from each input to vss, and each output drives 500 ohm (res_high_po,
w 2.85 um, l 3.13 um) to vocm and 1 pF (cap_mim_m3_1) to vss. The response depends on this load,
and the figures hold for it. The biquad and the negative capacitance are simulated from their
extracted layout (capacitance only, fingers merged), and the bias, common-mode amplifiers,
replica, comparator and logic from their schematics with estimated wire loads. signoff's own
table calls such mixed runs "schematic". The start-up rows simulate the bias alone, and the model
rows come from the real-number model with the parameters fitted at that corner. Each calibrated
figure is taken after the deck's own search at that corner, which ended at trim code 6 at tt, 3
at ss_cold and 11 at ff_hot. A negative drop under a blocker is a rise of the gain.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| -3 dB bandwidth, calibrated (MHz) | 138 to 162 | 150.7 | 142.2 | 148.8 |
| -3 dB bandwidth at code 8, uncalibrated (MHz) | reported | 135.7 | 104.6 | 169.5 |
| attenuation at 600 MHz (dB) | 28 or more | 31.3 | 29.9 | 32.9 |
| in-band peaking (dB) | 1.0 or less | 0.09 | 0.16 | 0.09 |
| peaking over 20 mismatch samples (dB) | 1.0 or less | 0.080 to 0.094 |  |  |
| calibrated bandwidth over 20 mismatch samples (MHz) | 138 to 162 | 142.2 to 153.5 |  |  |
| gain at 20 MHz (dB) | -1.5 to 1.5 | -0.92 | -1.06 | -0.83 |
| IM3, 2 x 40 uA at 20 and 25 MHz (dBc) | -45 or less | -79.5 | -76.2 | -80.7 |
| input noise at 10 MHz (pA/rtHz) | 15 or less | 12.3 | 10.0 | 14.4 |
| power with calibration at rest (mW) | 7.2 or less | 3.31 |  |  |
| whole channel, 20 MHz tone gain after the search (dB) | -1.5 to 1.5 | -0.92 | -1.06 | -0.83 |
| bias start-up after the supply ramp (us) | 5 or less | 0.20 | 0.47 | 0.10 |
| bias_ok high after the supply ramp (us) | 5 or less | 0.37 | 0.65 | 0.25 |
| bias_ok trip point, of the core's settled current (%) | 55 to 90 | 70.7 | 76.0 | 68.3 |
| least input conductance, source removed (uS) | 0 or more | 1094 | 799 | 1335 |
| kick residual 50 to 100 ns after (%) | 1 or less | 0.001 | 0.008 | 0.001 |
| smaller common-mode loop phase margin (deg) | 45 or more | 59.2 | 63.4 | 57.7 |
| output common-mode loop gain at 10 Hz (dB) | 30 or more | 44.6 | 44.5 | 44.0 |
| common-mode current into the next stage, each output (uA) | 5 or less | 0.29 | 0.22 | 0.81 |
| the same over 20 mismatch samples (uA) | 5 or less | 0.03 to 3.41 |  |  |
| least Vds - Vdsat in the filter (mV) | 50 or more | 85.5 | 77.7 | 81.9 |
| calibrated code | 2 to 13 | 6 | 3 | 11 |
| bandwidth with vocm = 1.1 V (MHz) | 138 to 162 | 155.3 | 146.2 | 154.0 |
| gain at 20 MHz with vocm = 1.1 V (dB) | -1.5 to 1.5 | -0.89 | -1.03 | -0.80 |
| IM3 with vocm = 1.1 V (dBc) | -45 or less | -84.6 | -80.1 | -86.5 |
| common-mode loop phase margin with vocm = 1.1 V (deg) | 45 or more | 59.1 | 64.3 | 57.4 |
| output common-mode loop gain with vocm = 1.1 V (dB) | 30 or more | 44.0 | 43.8 | 43.4 |
| drop of the 20 MHz gain under 3 mA at 600 MHz (dB) | 1.0 or less | 0.00 | 3.59 | -0.51 |
| drop of the 20 MHz gain under 0.5 mA at 100 MHz (dB) | 1.0 or less | -0.28 | 0.54 | -0.45 |
| 10 uA against 10 mV of supply ripple at 1 MHz (dB) | 60 or more | 119.3 | 114.8 | 117.0 |
| the same at 20 MHz (dB) | 60 or more | 76.9 | 74.6 | 72.4 |
| the same at 20 MHz, two mismatch samples (dB) | printed | 64.4 to 73.1 |  |  |
| model bandwidth against the transistors, worst of 16 codes (%) | 5 or less | 2.67 | 3.08 | 1.68 |
| code of the model's own search | 2 to 13 | 6 | 3 | 11 |
| model bandwidth at that code (MHz) | 138 to 162 | 147.7 | 143.4 | 149.0 |
| model's code against a search on the transistor replica's decisions (codes apart) | 0 | 0 | 0 | 0 |
| model defaults against the fit at tt (%) | 3 or less | 0.002 |  |  |
| logic bench failures, RTL and netlist | 0 | 0 |  |  |
| logic bench cases run, RTL and netlist | 62 or more | 62 |  |  |
| output bits unknown after reset, RTL and netlist | 0 | 0 |  |  |
| searches after the reset test's releases that did not finish | 0 | 0 |  |  |
| route violations, worst setup and hold slack (ns) | 0, 0 or more | 0, 4.275, 0.154 |  |  |

Every row of the specification is met. One row of the project's own is not: at ss_cold the
600 MHz blocker takes 3.59 dB off the 20 MHz tone against the 1 dB of the row `blocker_600`,
which stands on the pending list (see Blockers), so `signoff run signoff/alabq.toml` ends
`SIGNOFF OPEN`, and the two drawn blocks end `SIGNOFF PASS`. The calibrated bandwidth over
mismatch keeps 4.2 MHz above its floor (142.2 MHz in one sample), the noise at ff_hot is 0.6
pA/rtHz inside its limit, and the common-mode current of one mismatch sample reaches 3.4 uA of
its 5 uA. The current row takes the common-mode part, the mean of the two outputs' DC currents:
each output also carries the filter's own differential offset, which no common-mode loop
removes, and with it the larger side reads 5.7 and 6.5 uA in two of the 20 samples, with no
row on that figure. Peaking, resonance, headroom,
input conductance and kick residual at vocm = 1.1 V are also held and met
(`doc/datasheet.md`).

The stretch goals are not both reached. IM3 is far below -55 dBc, but the 600 MHz attenuation
is 29.9 to 32.9 dB over the corners, under 33 dB everywhere. Above about 1 GHz the response
flattens between -34 and -39 dB, where the common-gate devices couple the input straight to
the output.

![Calibrated response at the three corners](doc/response_corners.png)

![Calibrated and uncalibrated response at tt](doc/response_tt.png)

![Whole channel at tt after the search](doc/channel_tt.png)

The curves come from the same run (`make plots`), which each of them names. The datasheet table
with every row at every corner, with its source, is `doc/datasheet.md`, written by `make
datasheet` from that run.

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
| alabq_biquad | 301.9 x 276.9 um, 83,593 um2 |
| alabq_ncap | 203.0 x 78.4 um, 15,909 um2 |
| both blocks | 0.0995 mm2 (budget 0.10) |
| capacitance to vss of each pair (inp/inn, gp/gn, outp/outn, sop/son, sp/sn) | within 1.9% |
| series resistance, inp to the Cin top plates / common-gate sources / diode sources | under 0.5 / 0.91 / 2.05 ohm |

The areas come from `signoff run` on the two block configurations in the clean-clone CI at
commit 8be5c94, and the capacitances and resistances from a capacitance-only and an RC
extraction of the drawing of 6d607d8, which differs only in the output loop sink's second
finger (`doc/notes/core-symmetry.md`).

## Wiring resistance

The sign-off simulates the capacitance-only extraction. `make rc-check` extracts both blocks
again with wiring resistance, solves each signal net's resistor network, and runs the
calibrated response, .noise and two-tone benches at tt, ss_cold and ff_hot on both netlists
with each corner's searched code held (the replica does not see the filter's wiring, so the
code is the same on both). The RC netlist meets every locked row at the three corners, but the
calibrated bandwidth falls 1.5 to 2.5% and the 600 MHz attenuation rises up to 0.37 dB against
the plan's budgets of 1% and 0.3 dB, so `make rc-check` fails and the item stands on the
pending list (`rc_check_bandwidth`). Most of the rest sits in the diode sources, whose strap
reaches each 10 um finger from one end, and in the long, narrow lower-plate trunks of the
low trim bits (`doc/notes/rc-bandwidth.md`, `doc/notes/core-symmetry.md`). The run below is
`make rc-check` of 2026-12-21 at commit ac13b8f (the drawing of 8be5c94). Its .noise of the RC
netlist at ss_cold stayed in the operating-point search (gmin and source stepping failed) for
45 CPU minutes and was stopped, so that one figure is missing and the check also fails on it.

| Corner | Code | Bandwidth C / RC (MHz) | Change (%) | Attenuation at 600 MHz C / RC (dB) | IM3 RC (dBc) | Noise RC (pA/rtHz) |
|---|---|---|---|---|---|---|
| tt | 6 | 150.7 / 147.9 | -1.90 | 31.30 / 31.67 | -78.8 | 12.41 |
| ss_cold | 3 | 142.2 / 140.1 | -1.46 | 29.88 / 30.17 | -75.7 | not read |
| ff_hot | 11 | 148.8 / 145.1 | -2.49 | 32.93 / 33.21 | -79.9 | 14.61 |

The first drawn core lost 12% (146.6 to 128.5 MHz at tt), the first symmetric drawing 3.1 to
6.5%. The table with every figure and each net's series resistance is `doc/rc-check.md`.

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
The model is fitted with the load of the Results, and its response holds for that load.

The table gives the model bench's figures from the sign-off run of the Results (commit
8be5c94). The datasheet lists every fitted parameter at each corner.

| Corner | f0 at code 8 (MHz) | Q | Noise (pA/rtHz) | Worst bandwidth error (%) | Model's code | Transistors' code |
|---|---|---|---|---|---|---|
| tt | 120.0 | 0.81 | 12.3 | 2.67 | 6 | 6 |
| ss_cold | 93.0 | 0.81 | 10.0 | 3.08 | 3 | 3 |
| ff_hot | 155.4 | 0.78 | 14.4 | 1.68 | 11 | 11 |

The model is held to the transistors on its bandwidth. Above the band its second-order roll-off
gives 2.6 to 7.2 dB less attenuation at 600 MHz than the transistors, and above about 1 GHz it falls
below their flat -34 to -39 dB. Its input noise is white at the transistors' 10 MHz figure,
which at tt they hold within 12% from 1 to 30 MHz, and toward the band edge their input-referred
noise rises (16 pA/rtHz at 100 MHz at tt; figure of the landed core). The blocker compression
that the model shows is the model's claim, not the circuit's: on the transistors a large blocker
also lowers the common-gate devices' mean current, which the model does not have (see
Blockers). `make plots` records the model's tone sweep from 1 MHz to 2 GHz and its compression
under a blocker at 100 and 600 MHz at the three corners from the sign-off run's model benches
(`doc/model-records.md`), and `make model-records` does the same from runs of its own.

![Model tone sweep against the transistors](doc/model_sweep.png)

## Blockers

The bench `blocker` runs its own search, then two transients with the code held: a 10 uA
tone at 20 MHz under a 3 mA blocker at 600 MHz, and under a 0.5 mA blocker at 100 MHz (peak
differential current, at four times and two thirds of the band edge). Each blocker rises over 100 ns and
the tone's gain is read over the last 100 ns of a 360 ns run, against the small-signal gain at
20 MHz from an AC point at the same code. The input common-mode loop settles within about
150 ns, and 3 us runs at ss_cold read within 0.05 dB of the 360 ns figure. The rows
`blocker_600` and `blocker_100` hold the drop to 1 dB.

The figures come from the sign-off run of the Results (commit 8be5c94).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| drop under 3 mA at 600 MHz (dB) | 0.00 | 3.59 | -0.51 |
| drop under 0.5 mA at 100 MHz (dB) | -0.28 | 0.54 | -0.45 |

At ss_cold the 600 MHz blocker takes 3.6 dB off the tone, and that row is on the pending list.
A large swing lowers the common-gate devices' mean current, because their gates follow the
cross-coupled diodes, whose mean current is fixed, and the in-band current division against
the mixer's resistance then moves. Holding the input common mode against the blocker made it
no better (`doc/notes/blocker-compression.md`, `doc/notes/input-loop-blockers.md`). A negative
drop is a rise of the gain. `make blocker-records` sweeps both blockers on the transistors at
the three corners and records the 1 dB points in `doc/blocker-records.md`. It takes about 35 CPU
minutes a corner and has not been run on this revision, so that record does not exist yet and
the item stands on the pending list. The compression
that the real-number model shows in `doc/model-records.md` is the model's claim, not the
circuit's.

## Supply ripple

The bench `ripple` holds the filter at code 8 with the logic in reset, drives the supply with
10 mV of AC, and refers the differential output current to the input through the signal gain
at the same frequency. The rows `ripple_1mhz` and `ripple_20mhz` hold a 10 uA signal at least
60 dB above that current with no mismatch, and the stretch row `ripple_20mhz_mismatch` prints
two fixed mismatch samples beside it. The first drawn core gave 50.8 dB at 20 MHz, from the
unequal wiring of its halves.

The figures come from the sign-off run of the Results (commit 8be5c94).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| rejection at 1 MHz (dB) | 119.3 | 114.8 | 117.0 |
| rejection at 20 MHz (dB) | 76.9 | 74.6 | 72.4 |

Two mismatch samples at tt give 64.4 and 73.1 dB at 20 MHz, so mismatch, not the drawing, now sets
the rejection.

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

Both benches met their rows in the sign-off run of the Results (commit 8be5c94).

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
turn off. With the whole-channel bench's 1 us supply ramp cal_done rises 1.9 to 2.4 us after the
ramp at the locked corners (channel bench of the sign-off run at 8be5c94). The other calibrated benches measure no start-up and ramp the supply
in 0.2 us, which leaves every code unchanged. A drop of bias_ok before cal_done restarts the
whole sequence. The search ends two or more codes from either end at every locked corner
(3 at ss_cold, 6 at tt, 11 at ff_hot) and at every crossed corner (3 to 12, `doc/crossed.md`).
One trim step moves the bandwidth by about 7% at tt.

The replica's fixed capacitance is partly a gate capacitor, because much of the filter's
untrimmed capacitance is device capacitance and the mixer's, which do not follow the kit's MIM
corner. The MIM capacitance moves by a ratio of 1.32 between the high and low passive corners,
and an all-MIM replica followed it further than the filter and searched two codes slow with
resistors and capacitors low (`doc/notes/replica-mim-share.md`).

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
ends of the vocm range, and writes `doc/crossed.md`. Every figure holds at every crossed
corner. The three misses of the first drawn core are mended:

- ss, 1.62 V, 85 C: the search now ends on code 3 at 140.1 MHz with 29.4 dB at 600 MHz (code 2,
  155.5 MHz and 27.99 dB before).
- ss, 1.62 V, -40 C with low resistors and capacitors: code 10 at 145.8 MHz (code 12 and
  137.6 MHz before). Both came from the replica's all-MIM capacitance (see Calibration).
- ss, 1.62 V, 85 C with low resistors and capacitors: the output loop has 41.6 dB of gain and
  69 degrees of margin, and its two-finger sink keeps 70 mV of headroom.

Over the ten corners the output loop keeps 40.4 dB or more of gain and 51 degrees or more of
margin, the common-mode current stays at 1.1 uA or less, and the least headroom is 50.3 mV
(ff, 1.62 V, 85 C at vocm = 1.1 V). IM3 at vocm = 1.1 V rises to about -65 dBc at the hot,
low-supply crossings, still 20 dB inside the limit. The figures come from `make crossed` of
2026-12-21 at commit 8be5c94.

## Mixer source range

Every row holds at tt with the calibrated code for a mixer source resistance from 1 to 4 kOhm
across the inputs and a capacitance from 0.5 to 2 pF per input (`make source-range`, 2026-12-21
at commit 8f3bdf0, `doc/source-range.md`). At 500 Ohm the gain at 20 MHz falls to -1.6 dB,
because the source then takes a larger share of the signal current, and the bandwidth falls under
138 MHz from 1 pF up. Peaking grows with the source resistance, to 0.86 dB at 4 kOhm, since the
source damps the input node less. Noise, IM3 and the kick residual hardly move over the grid.

## Open items

Every row of the specification is met at the three corners, and `signoff/pending` holds what is
not, which CI prints with every run:

- the project's row `blocker_600` at ss_cold (3.59 dB against 1 dB, see Blockers), which leaves
  `signoff run signoff/alabq.toml` at `SIGNOFF OPEN`;
- the wiring-resistance budget of `make rc-check` (1.5 to 2.5% of bandwidth against 1%, see
  Wiring resistance);
- the transistor blocker records of `make blocker-records`, not yet run on this revision;
- the CI budget: a clean-clone `.ci/run` at fa64602 took 182.5 CPU minutes against 150 (see
  CPU time).

## CPU time

A clean clone's `.ci/run` (installs, synthesis, layout, extraction, the project's tests and
`signoff run` on the three configurations) took 37.7 minutes of wall time on 8 cores and 182.5
CPU minutes (user 180.2, sys 2.2), measured with `time` and an empty HOME on 2026-12-21 at commit
fa64602 with nothing else running. That is over the budget of 150 CPU minutes, and the row stays
open in `signoff/pending`. The run at 8be5c94 took 125.3 CPU minutes (user 123.5, sys 1.8) while
`make crossed` and `make rc-check` shared the machine, and no bench, deck or sample count changed
between the two. On the day of the later run, one `signoff sim signoff/alabq.toml noise --corner
tt --samples 0` in the clean clone of fa64602 took 3.4 CPU minutes, against 2.0 in the table
below, measured on an earlier core before KLU (`doc/notes/ci-time.md`). The blocker bench added
about 18 CPU minutes (one search and two transients at each corner), and the calibrated benches
that measure no start-up now ramp the supply in 0.2 us instead of 1 us, which takes about a fifth
off each search. The channel configuration runs ngspice with KLU, which takes about a quarter off
the calibration transients (`doc/notes/ci-time.md`). Before KLU, three clean-clone runs of nearly
the same work on the same machine took 95.6, 131.3 and 144.4 CPU minutes, so allow for a spread
of that size. On a 2-core machine expect 60 to 100 minutes. Most of it is the calibration search
that starts each calibrated run: the response bench alone runs 26 times (three corners at two
vocm values and 20 mismatch samples). The faults check took 8.8 minutes of wall time in the run
at fa64602. It reruns the start-up bench and the model bench at three corners and the logic bench
three times, one for each planted circuit or logic fault.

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
