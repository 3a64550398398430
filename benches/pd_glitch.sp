* DOUT of cpr_top when PD rises after READY, at phase/8 of a bit into an isolated one or zero
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/prbs7_light.sp
.include $ROOT/design/cpr_la.sp
.include $ROOT/design/cpr_rx.sp
.include $ROOT/design/cpr_top.sp
.param ipp=1e-5
.param phase=0
.param state=1

* Light bits 926 (0 0 1 0 0) and 931 (0 1 0 1 1) of the pattern, both after READY at 2.26 us.
.param sent = {state}
.param eighths = {phase}
.param tbit = {sent > 0.5 ? 2325n : 2337.5n}
.param tpd = {tbit + eighths * 2.5n / 8}
.csparam tstop = {tpd + 30n}

* supplies
Vdda vdda_src 0 {vdd}
Vddd vddd_src 0 {vdd}
Vpd vpd_src 0 {vdd}
Vbench vbench 0 {vdd}
Rdda vdda_src vdda 0.5
Rddd vddd_src vddd 0.5
Rpd vpd_src vpd 0.5

* light and photodiodes
Xlight light 0 cpr_prbs7_light
XD1 inp 0 light cpr_photodiode ipp={ipp}
XD2 vpd inn light cpr_photodiode ipp={ipp}

* 50 MHz clock, PD released at 50 ns and raised again at tpd, through kit buffers
Vclk clk_src 0 pulse(0 {vdd} 3n 300p 300p 9.7n 20n)
Vpdn pd_src 0 pwl(0 {vdd} 50n {vdd} 50.3n 0 {tpd - 0.15n} 0 {tpd + 0.15n} {vdd})
Rclk clk_src clk_in 100
Rpdn pd_src pd_in 100
Xbclk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Xbpd pd_in 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
Rburst_src 0 burst_in 100
Xbburst burst_in 0 0 vbench vbench burst sky130_fd_sc_hd__buf_2

Xdut inp inn dout ready pd clk burst vdda vddd 0 cpr_top
Xload dout 0 0 vddd vddd dout_load sky130_fd_sc_hd__inv_2
Cwire dout 0 30f

.control
set num_threads=1
save v(dout) v(ready) v(pd)
* The data only has to reach DOUT here, not with an accurate width, so the step ceiling is
* 0.5 ns; the PD edge is a breakpoint and the step shrinks around it.
tran 10p $&tstop 0 0.5n
wrdata glitch.txt v(dout) v(ready) v(pd)
.endc
.end
