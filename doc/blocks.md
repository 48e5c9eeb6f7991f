# Blocks and their ports

Every block is a subcircuit in its own file under `circuits/`, except the logic, which is
SystemVerilog in `rtl/` and is synthesised to sky130_fd_sc_hd cells for simulation. Pin names
below are the subcircuit's port order. Every bias current is 20 uA at tt and follows the
constant-gm core, so each block scales it with its own mirror. Pin levels quoted here are
from the sign-off run of 2026-12-20 (commit eced5fc) and the blocks' own runs at the three
corners made while they were sized. They were not measured again after the core was resized
(commit 1e33621), where the inputs settle near 0.72 V at tt (headroom bench, 2026-12-20).

## alabq_bias (circuits/bias.sp)

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| cal_en | in | 1.8 V CMOS | turns on the replica references (vstp, vstn, vrefn) |
| bias_ok | out | 1.8 V CMOS | high once the core current is above about 70% of its own settled value |
| ibn_bq | out | sinks 20 uA, pin 0.55 to 0.9 V (a pfet diode) | biquad diode sources |
| ibp_nc | out | sources 20 uA, pin 0.4 to 0.7 V (an nfet diode) | negative-capacitance tails |
| ibp_cmo | out | sources 20 uA, pin 0.4 to 0.7 V | output common-mode amplifier |
| ibp_cmi | out | sources 20 uA, pin 0.4 to 0.7 V | input common-mode amplifier |
| ibp_rep | out | sources 20 uA, pin 0.4 to 0.7 V | replica tail |
| vicm | out | 0.75 V, drives a gate | input common-mode reference |
| vstp, vstn | out | vstp - vstn = 0.13 x vref, at least 20 mV at every corner; common mode near 1.1 V; 1 kOhm or less | replica input step, while cal_en is high |
| vrefn | out | vdd - Ib Rb, Ib Rb = 200 mV; 1 kOhm or less | replica threshold, while cal_en is high |

## alabq_trimbank (circuits/trimbank.sp)

`alabq_trimbank top bot t0 t1 t2 t3 vss x0 x1 x2 x3` with parameters `wu` (unit side, um),
`nfix` and `wlsb` (LSB switch width, um). Every capacitor is a copy of one square MIM unit, so
the capacitance from top to bot is (nfix + code) units, code = 8 t3 + 4 t2 + 2 t1 + t0. Each
switched unit has its nfet switch between its lower plate (x0 to x3) and bot, so bot must sit at
0.8 V or below. The lower plates are ports only so that the replica, which stays a schematic,
can carry their wire loads.

| Instance | Block | wu (um) | nfix | wlsb (um) |
|---|---|---|---|---|
| xcfp, xcfn (C') | alabq_biquad | 15.35 | 4 | 21 |
| xcip, xcin (Cin) | alabq_biquad | 19.14 | 4 | 36 |
| xcnc (Cnc) | alabq_ncap | 10.19 | 20 | 16 |
| xbank_a, xbank_b | alabq_replica | 7.56 | 4 | 6 |

## alabq_biquad (circuits/biquad.sp)

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | | |
| inp, inn | in | vicm, 0.75 V | mixer current |
| outp, outn | out | vocm, 1.0 to 1.1 V | filtered current |
| vgo | in | near 0.9 V | diode voltage of the output common-mode amplifier; sets the output sources through a pfet mirror |
| vgi | in | near 0.9 V | diode voltage of the input common-mode amplifier; gates the input sinks |
| ibn_bq | in | | 20 uA bias of the diode sources |
| t0 to t3 | in | 1.8 V CMOS | trim code |

## alabq_ncap (circuits/ncap.sp)

`alabq_ncap vdd vss inp inn ibp_nc t0 t1 t2 t3`: the cross-coupled pair has its drains on the
filter inputs and its gates on the opposite inputs.

## alabq_cmfb and alabq_cmfb_in (circuits/cmfb.sp)

Both have the ports `vdd vss sp sn ref ctl ibp`, sense the mean of sp and sn through two
47 kOhm resistors and raise ctl when the mean is above ref. ibp takes 20 uA from alabq_bias.

alabq_cmfb holds the outputs at vocm through vgo. It is a folded single stage with a mirror load,
so ctl is a high-impedance node. A series 6.4 kOhm and 9.8 pF from ctl to vss set its dominant
pole, and the zero cancels the pole of the output source gates. ctl must drive a gate only.

alabq_cmfb_in holds the inputs at vicm through vgi. Its ctl is the gate of a 4/3 um diode, so
the input sinks mirror it, and a slow integrating path adds the DC gain. When a large blocker
leaves the sinks no range, the same path sources current into sp and sn, so these pins must be
the filter inputs themselves.

## alabq_replica (circuits/replica.sp)

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | |
| ibp_rep | in | 20 uA tail bias |
| vstp, vstn, vrefn | in | step and threshold references |
| cal_en | in | powers the replica |
| rep_rst | in | high: both integrating banks are precharged |
| rep_int | in | high: the transconductor charges the banks |
| rep_chop | in | high: input step and output connection both reversed |
| t0 to t3 | in | trim code, on the replica's own bank copies |
| outp, outn | out | at the end of integration outp - outn = gm T2 vstep / C(code) - vref, T2 being the two integration periods |

## alabq_comparator (circuits/comparator.sp)

`alabq_comparator vdd vss inp inn clk q`: q is 1 when inp was above inn at the last rising edge
of clk, and holds until the next rising edge.

## alabq_sar (rtl/alabq_sar.sv)

| Port | Direction | Use |
|---|---|---|
| clk | in | 20 MHz bench clock |
| rst_n | in | low resets and holds the search; release it only once vdd is within 1.62 to 1.98 V, because a search run at a lower supply ends on a wrong code |
| bias_ok | in | from alabq_bias, synchronised inside |
| cmp | in | comparator output, 1 keeps the trial bit |
| trim[3:0] | out | trim code, 8 until the search starts |
| cal_en | out | replica, references and comparator powered |
| rep_rst, rep_int, rep_chop | out | replica controls |
| cmp_clk | out | comparator clock |
| cal_done | out | high once the code is set |

After rst_n is released, the logic waits for bias_ok through a two-flop synchroniser, holds the
replica in precharge for 16 cycles and then decides one bit every 5 cycles. cal_done rises on
the 38th rising clock edge after bias_ok rises.

If the synchronised bias_ok falls before cal_done, the search is abandoned: trim returns to 8,
the replica to precharge and cmp_clk low, and once bias_ok is back the whole sequence starts
again with the 16-cycle wait. The restart is a reset from a falling-edge flop, so these outputs
change half a cycle before cal_en falls. A dropout after cal_done changes nothing, and the code
is kept until the next reset.

The SPICE view `build/sar/alabq_sar.sp` has the port order `vdd vss clk rst_n bias_ok cmp trim0
trim1 trim2 trim3 cal_en rep_rst rep_int rep_chop cmp_clk cal_done`.

Three Icarus testbenches check the logic, each on the RTL and on the netlist mapped to
sky130_fd_sc_hd with the kit's functional cell models. `tests/sar/run.sh` runs the unit bench,
whose comparator stand-in answers from a target code (`make unit`). The sign-off benches `reset`
and `logic` are run by `scripts/sar_bench.py`, which synthesises its own netlist from the RTL in
the run folder, so a planted fault in the RTL reaches both views.

| Bench | Testbench | Figure |
|---|---|---|
| reset | `tests/sar/alabq_sar_reset_tb.sv` | `unknown_outputs`, output bits seen X or Z in the middle of each clock phase from the first clock edge, while rst_n is held low with clk, bias_ok and cmp unknown and through the searches that follow |
| logic | `tests/sar/alabq_sar_logic_tb.sv` | `failures`, cases missed by the search around the channel model |

The logic bench runs the search against `model/alabq_channel.sv` over RC spreads of -30% to
+30%, comparator and replica offsets of 0.3 to 3 codes, and supply dips that drop bias_ok in the
settling wait, in each bit's trial and after cal_done. The expected code is the one an ideal
search finds from the model's own `decision` function. Each case must end on that code, with
cal_done rising once on exactly the 38th edge after the last rise of bias_ok, cal_en low after
the last decision, a restart after every dropout before cal_done and no change after it. The
bench fails a case whose bias_ok rises within 1 ns of a rising clock edge, where the edge count
would depend on the order of two events in one time step. Each missed case is printed by name,
and `+case=NAME` runs one case alone.
