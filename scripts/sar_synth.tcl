# alabq_sar synthesis

yosys -import

set liberty $::env(SAR_LIBERTY)
set rtl     $::env(SAR_RTL)
set flops   $::env(SAR_FLOPS)
set netlist $::env(SAR_NETLIST)

# Read the cells and the design
read_liberty -lib $liberty
read_slang $rtl
synth -top alabq_sar -flatten

# Map the flops
techmap -map $flops
dfflibmap -liberty $liberty

# Map the logic for area, leaving out the power-gating cells
# This area-recovery script gives two cells fewer than the default one,
# which maps for delay. Every path here has a full 50 ns cycle.
abc -liberty $liberty -dont_use {sky130_fd_sc_hd__lpflow_*} \
    -script {+strash;dc2;strash;dch,-f;&get,-n;&nf,-a,-p;&put}
opt_clean -purge

# Check and write
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
