# Logic and flow benches: tool traps

Two traps cost time while the logic's command benches were written.

A command bench with a `cell` key must read `$SIGNOFF_NETLIST`, or signoff refuses it. The flow
and the logic benches do not simulate SPICE, so each now reads the netlist and checks it against
what it runs: `scripts/flow.sh` compares the routed block's ports and register count with the
SPICE view of alabq_sar, and `scripts/sar_bench.py` checks that the view has every RTL port.
Neither prints a figure when the check fails.

In Icarus 13, the conditional operator `?:` with string operands silently returns an empty
string. The first draft of the logic testbench built each case's verdict that way, which made
every miss disappear from its log. The testbench now chooses the verdict with `if`, and a
comment there says why. The parser in `scripts/sar_bench.py` also fails a log whose named
misses and counted failures disagree, and the row `logic_cases` holds the number of cases run.
