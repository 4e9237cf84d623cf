# ------------------------------------------------------------------------------
# synth.tcl  conversion control onto sky130_fd_sc_hd
# ------------------------------------------------------------------------------
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     build/sar10_ctrl

# read
read_liberty -lib $liberty
read_slang rtl/sar10_ctrl.sv --top sar10_ctrl
hierarchy -top sar10_ctrl

# map
# The low-power isolation cells need their own supply rules, so they are kept out.
synth -top sar10_ctrl -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *__fa_* -dont_use *__ha_*
opt_clean -purge

# ties and port buffers
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert

# write
tee -o $out.stat stat -liberty $liberty
write_json $out.json
write_verilog -noattr $out.v
