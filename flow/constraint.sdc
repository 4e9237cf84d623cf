# ------------------------------------------------------------------------------
# constraint.sdc  timing of sar10_ctrl, the conversion control of sar10
# ------------------------------------------------------------------------------
# Ports and leaf pins only: sign-off reads the layout flat.
current_design sar10_ctrl

# 1.2 MHz bench clock; both edges are used (released is on the falling edge).
set period 833.333
create_clock -name clk -period $period [get_ports clk]
# The bench drives clk through 100 Ohm with 1 ns edges.
set_input_transition 1.0 [get_ports clk]

# 5 % on-chip variation on top of each library corner, cell and net delays.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# q: the comparator evaluates while clk is low and its SR latch holds the
# decision over the next rising edge. It settles by the falling edge (T/2) plus
# the comparator's 50 ns decision limit at ss_cold, 467 ns: 0.6 T (500 ns) late.
# It cannot change before the next evaluation starts at the falling edge: T/2 early.
set_input_delay -max [expr {0.60 * $period}] -clock clk [get_ports q]
set_input_delay -min [expr {0.50 * $period}] -clock clk [get_ports q]

# en (a pin) and rst_n (sar10_pwr) are asynchronous to clk. en reaches only
# the first flip-flop of its two-flop synchroniser; rst_n clears both
# synchronisers at once and its release is taken through two flip-flops.
# Half a period, late and early, keeps their wires and buffers timed (recovery
# and removal for rst_n) without a false hold target.
set_input_delay [expr {0.50 * $period}] -clock clk [get_ports {en rst_n}]
# All three come from slow analog or pin drivers.
set_input_transition 1.0 [get_ports {q en rst_n}]

# Outputs to the analog blocks: the ladder and vrp settle while clk is high
# (417 ns), so b must reach the drivers within 0.1 T (83 ns) of the rising
# edge; trk, hold and cen switch the sampler and the comparator on the same
# edge and get the same budget. d and eoc go to the pins through sar10_pwr's
# clamps and are read at the next rising edge: the same budget is ample there.
# Early: the analog side has no hold time, but no output may move before its
# launching edge.
set out_late [expr {0.90 * $period}]
set_output_delay -max $out_late -clock clk [get_ports {b[*] trk hold cen d[*] eoc}]
set_output_delay -min 0.0       -clock clk [get_ports {b[*] trk hold cen d[*] eoc}]

# zero and rst rise on a rising edge and fall on the falling edge in S (the
# sampling instant): the same 0.1 T budget, counted from either edge.
set out_half [expr {0.40 * $period}]
# Every line after the first adds (-add_delay), or it would replace the others.
set_output_delay -max $out_half -clock clk [get_ports {zero rst}]
set_output_delay -min 0.0       -clock clk -add_delay [get_ports {zero rst}]
set_output_delay -max $out_half -clock clk -clock_fall -add_delay [get_ports {zero rst}]
set_output_delay -min 0.0       -clock clk -clock_fall -add_delay [get_ports {zero rst}]

# Each output drives one driver's input gates and its wire (sar10_dac: under
# 10 fF of gate), or a pin clamp and an inv_1 on the bench: 20 fF.
set_load 0.02 [all_outputs]
