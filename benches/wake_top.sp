* wake-up of cpr_top with the sequencer on transistors, from PD release with PRBS7 at {ipp} pp already on
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/prbs7_light.sp
.include $ROOT/design/cpr_la.sp
.include $ROOT/design/cpr_rx.sp
.include $ROOT/design/cpr_top.sp
.param ipp=1e-5
.param tclk=25n
.param trel=50n
* The sequencer's transistors need a finer step than the co-simulated wake bench: at 200 ps this
* deck read 0.028 UI less opening after READY at 40 MHz than at 100 ps.
.param ceiling=100p
.csparam tmax={ceiling}
.include $ROOT/benches/lib/wake_stimulus.sp
* about 200 bits of eye after READY
.csparam tend={tready + 520n}

* CLK through a kit buffer
Vclk clk_src 0 pulse(0 {vdd} {tedge0-0.15n} 300p 300p {tclk/2-0.3n} {tclk})
Rclk clk_src clk_in 100
Xbclk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

* light and photodiodes, BURST held low
Xlight light 0 cpr_prbs7_light
XD1 inp 0 light cpr_photodiode ipp={ipp}
XD2 vpd inn light cpr_photodiode ipp={ipp}
Vburst burst_src 0 0

Xdut inp inn dout ready pd clk burst vdda vddd 0 cpr_top

.options klu
.control
set num_threads=1
save v(dout) v(ready) v(pd) v(clk) v(xdut.acq) v(xdut.fast) v(xdut.slow)
tran 10p $&tend 0 $&tmax
rusage time
wrdata wake.txt v(dout) v(ready) v(pd)
wrdata controls.txt v(clk) v(xdut.acq) v(xdut.fast) v(xdut.slow) v(ready)
.endc
.end
