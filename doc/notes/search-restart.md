# Search restart on a bias dropout

A review of the landed logic found two faults. When bias_ok fell during a trial, the trial
finished with cal_en low, so the unpowered replica cleared the bit, and the search went on at
once when bias_ok returned: the logic's bench ended at 0011 instead of 0110 for a three-cycle
dropout in the bit-2 trial. A dropout in the settling wait did not restart the 16 cycles.

Fix: whenever the synchronised bias_ok falls before cal_done, the sequence restarts from trim
1000 with the settling count, the replica controls and the comparator clock reset. The reset
comes from a flop clocked on the falling edge, so it is asserted and released half a cycle away
from the rising edges of the flops it clears. Clearing every flop synchronously instead cost 44
to 51 cells; this costs two (37 cells in all). After cal_done a dropout changes nothing.

tests/sar covers dropouts of 1 to 6 cycles in the wait, 3-cycle dropouts at every phase of the
bit-2 trial and in every cycle up to cal_done, and one after cal_done, on the RTL and on the
mapped netlist (34 cases, all passing with `make test` on 2026-12-20). Its comparator model
answers 0 for a trial run with cal_en low, as the unpowered replica does, which the earlier
model did not, so the fault could not show there.
