* CLK of period tclk for the co-simulated sequencer, as events from clock.txt (doc/logic.rst)
* The deck's control section writes clock.txt before its tran. The edges follow the source's
* mid-edges by the kit buffer's delay in wake_top at tt (0.111 ns rising, 0.161 ns falling) and
* the adc bridge's 1 ps.
.csparam clock_rise={tedge0 + 0.112n}
.csparam clock_fall={tedge0 + tclk/2 + 0.162n}
.csparam clock_period={tclk}
.csparam clock_high={vdd}
.model cpr_clock d_source(input_file="clock.txt")
Aclk [clk] cpr_clock
