# Sequencer constraints for the stock OpenROAD flow (CLK at 55 MHz, the top of its range)
current_design cpr_wake_seq

create_clock -name CLK -period 18.182 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]

# 5 % derate on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# kit buffers drive CLK, PD and BURST in the receiver
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK PD BURST}]

# The host launches BURST from the same clock, up to a fifth of the period after the edge.
# The minimum is the benches' launch, 0.3 ns after the edge, so that hold on the BURST sample
# is timed at the delay the benches simulate.
set_input_delay -max [expr {0.2 * 18.182}] -clock CLK [get_ports BURST]
set_input_delay -min 0.3 -clock CLK [get_ports BURST]

# ACQ, FAST, SLOW and READY go to the analog blocks, which do not sample them on CLK. The
# output budget of a fifth of the period keeps the paths from the flops short anyway.
set_output_delay [expr {0.2 * 18.182}] -clock CLK [get_ports {ACQ FAST SLOW READY}]
set_load 0.02 [get_ports {ACQ FAST SLOW READY}]

# PD is asynchronous to CLK, so none of its paths is timed. Its release reaches every flop at
# once, but only the synchroniser's first flop and the BURST sample can then have a D input
# other than their reset values. The count waits for the second synchroniser flop, and the
# BURST sample is not read before READY. A release while CLK is high gives the gated clock an
# edge at the release, which those two flops may or may not take.
set_false_path -from [get_ports PD]
