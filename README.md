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

## Results

Every figure below comes from `signoff run signoff/alabq.toml` of 2026-12-20 at commit eced5fc,
on transistor-level schematics with estimated wire loads. Nothing is drawn or
extracted yet, so no figure is from an extracted layout, and the real-number model is not built.
Each calibrated figure is taken after the deck's own search at that corner (trim code 6 at tt,
1 at ss_cold, 12 at ff_hot).

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| -3 dB bandwidth, calibrated (MHz) | 138 to 162 | 147.4 | 143.5 | 150.0 |
| -3 dB bandwidth at code 8, uncalibrated (MHz) | reported | 135.8 | 105.0 | 169.6 |
| attenuation at 600 MHz (dB) | 28 or more | 30.6 | 28.6 | 31.4 |
| in-band peaking (dB) | 1.0 or less | 0.12 | 0.15 | 0.36 |
| peaking over 20 mismatch samples (dB) | 1.0 or less | 0.107 to 0.123 | | |
| gain at 20 MHz (dB) | -1.5 to 1.5 | -0.95 | -1.12 | -0.84 |
| IM3, 2 x 40 uA at 20 and 25 MHz (dBc) | -45 or less | -77.7 | -73.9 | -79.8 |
| input noise at 10 MHz (pA/rtHz) | 15 or less | 11.7 | 9.6 | 13.7 |
| power with calibration at rest (mW) | 7.2 or less | 3.40 | | |
| whole channel, 20 MHz tone gain after the search (dB) | -1.5 to 1.5 | -0.95 | -1.12 | -0.84 |
| bias start-up after the supply ramp (us) | 5 or less | 0.21 | 0.46 | 0.10 |
| least input conductance, source removed (uS) | 0 or more | 939 | 706 | 1152 |
| kick residual 50 to 100 ns after (%) | 1 or less | 0.009 | 0.029 | 0.008 |
| common-mode loop phase margin (deg) | 45 or more | 59.8 | 62.6 | 63.5 |
| least Vds - Vdsat in the signal path (mV) | 0 or more | 124 | 93 | 147 |
| gain at 20 MHz with vocm = 1.1 V (dB) | -1.5 to 1.5 | -0.92 | -1.08 | -0.81 |
| IM3 with vocm = 1.1 V (dBc) | -45 or less | -81.9 | -76.7 | -85.1 |

The stretch goals are not all reached: IM3 is far below -55 dBc, but the 600 MHz attenuation
stays under the 33 dB stretch at every corner (28.6 to 31.4 dB). The plan's own analysis found
33 dB out of reach for this topology. Above 700 MHz the response flattens near -32 dB, where the
common-gate devices' drain capacitance couples the input straight to the output
(`doc/notes/attenuation-feedthrough.md`).

![Calibrated and uncalibrated response at tt](doc/response_tt.png)

![Whole channel at tt after the search](doc/channel_tt.png)

The curves come from the same run (`make plots`). The datasheet table with every row at every
corner is `doc/datasheet.md`, written by `make datasheet` from that run.

### Not built yet

The real-number model, the logic's self-checking bench around it, its Icarus reset test, the
OpenROAD flow of the logic and the four planted faults are not built yet. The biquad and the
negative capacitance are drawn (`make layout`) and pass their own configurations,
`signoff/alabq_biquad.toml` and `signoff/alabq_ncap.toml`, but `signoff/alabq.toml` still
simulates their schematics. Their rows stand in `signoff/pending`, so `signoff run` ends with
`SIGNOFF OPEN`, not `SIGNOFF PASS`. The channel run with a 100 us supply ramp (`make slow-ramp`)
did not finish inside the sign-off tool's 30-minute limit for one run, so it is not recorded yet.

## Getting started

You need a machine with the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, Yosys with
read_slang, Icarus Verilog, Python 3 with NumPy, and the `signoff` command, which is the
project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

Two commands do all the work:

```
make channel    # the whole channel at tt: calibration search, then a 20 MHz tone
make test       # builds from source, runs the project's tests and signoff run on every configuration
```

`make channel` prints the trim code that the search found, when `cal_done` rose and the tone
gain. `make test` is what CI runs (`.ci/run` first installs the packages it needs).

Other targets:

| Target | What it does |
|---|---|
| `make sar` | synthesises the logic to sky130_fd_sc_hd and writes its SPICE view |
| `make layout` | draws the biquad and the negative capacitance into `build/layout/` and `doc/core.png` |
| `make sim BENCH=response CORNER=ss_cold` | runs one bench at one corner |
| `make slow-ramp` | the channel with a 100 us supply ramp |
| `make plots` | the PNG curves in `doc/` from the last sign-off run (needs matplotlib) |
| `make datasheet` | `doc/datasheet.md` from the last sign-off run |
| `make clean` | removes `build/` |

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE; `filter.sp` and `channel.sp` are the parents |
| `rtl/` | the calibration logic in SystemVerilog |
| `benches/` | ngspice decks, one figure group each, and `figures.py`, which turns their data into figures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `scripts/` | synthesis and netlist scripts |
| `tests/` | tests of the logic and of the figure code, with their cases |
| `doc/` | block ports, design review, design notes and plots |

## CPU time

CPU minutes of one run of each bench at tt, measured with `signoff sim` on this machine on
2026-12-20 (for response and intermod, half of a run that also covers the vocm = 1.1 V row). The
whole `signoff run` took 35 minutes of wall time on 8 cores (206 CPU minutes), most of it in the
20 mismatch samples of the response bench and the six intermodulation runs, which each start
with the calibration search. On a 2-core machine expect close to two hours; running the replica
and logic of the benches other than the channel and power under d_cosim is the planned way to
shorten it.

| Bench | CPU minutes at tt |
|---|---|
| response (search, then two AC sweeps) | 3.4 |
| intermod (search, then 610 ns of two tones) | 9.6 |
| noise (search, then .noise) | 4.1 |
| channel (whole channel, tones after the search) | 6.2 |
| power (whole channel at rest) | 4.3 |
| startup | 0.08 |
| stability | 0.06 |
| kick | 0.12 |
| cmfb | 0.05 |
| headroom | 0.04 |
