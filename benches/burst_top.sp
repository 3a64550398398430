* cpr_top with its sequencer: wake-up in the dark, then a burst at {ipp} pp that BURST announces
* The host launches BURST on a rising CLK edge: bedge is the edge that opens the burst and hold
* the number of clocks BURST stays 1. early puts a one-clock BURST at edge 20, during the wake-up.
* pdedge, if not 0, raises PD on that edge, inside the fast window.
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/burst_top_light.sp
.include $ROOT/design/cpr_la.sp
.include $ROOT/design/cpr_rx.sp
.include $ROOT/design/cpr_top.sp
.param ipp=1e-5
.param tclk=18.182n
.param hold=1
.param early=0
.param pdedge=0
.param tend=2.67u
* The light file's preamble starts at 2003 ns, edge 110 at 55 MHz and edge 80 at 40 MHz.
.param tedge0=3n
.param bedge={(2003n - tedge0) / tclk}
.param tburst={tedge0 + bedge * tclk + 0.3n}
.param tearly={tedge0 + 20 * tclk + 0.3n}
.param tpd={pdedge > 0 ? tedge0 + pdedge * tclk + 0.3n : 10}
.csparam tburst={tburst}
.csparam tend_run={tend}
.csparam pdflag={pdedge > 0 ? 1 : 0}
.csparam tpdlate={tpd+1n}

* supplies
Vdda vdda_src 0 {vdd}
Vddd vddd_src 0 {vdd}
Vpd vpd_src 0 {vdd}
Vbench vbench 0 {vdd}
Rdda vdda_src vdda 0.5
Rddd vddd_src vddd 0.5
Rpd vpd_src vpd 0.5

* light and photodiodes
Xlight light 0 cpr_burst_light
XD1 inp 0 light cpr_photodiode ipp={ipp}
XD2 vpd inn light cpr_photodiode ipp={ipp}

* clock, PD released at 50 ns and raised again at tpd, BURST, all through kit buffers
Vclk clk_src 0 pulse(0 {vdd} {tedge0-0.15n} 300p 300p {tclk/2-0.3n} {tclk})
Vpdn pd_src 0 pwl(0 {vdd} 50n {vdd} 50.3n 0 {tpd} 0 {tpd+0.3n} {vdd})
Vburst burst_src 0 pwl(0 0 {tearly} 0 {tearly+0.1n} {early*vdd} {tearly+tclk} {early*vdd} {tearly+tclk+0.1n} 0
+ {tburst} 0 {tburst+0.1n} {vdd} {tburst+hold*tclk} {vdd} {tburst+hold*tclk+0.1n} 0)
Rclk clk_src clk_in 100
Rpdn pd_src pd_in 100
Rburst burst_src burst_in 100
Xbclk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Xbpd pd_in 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
Xbburst burst_in 0 0 vbench vbench burst sky130_fd_sc_hd__buf_2

Xdut inp inn dout ready pd clk burst vdda vddd 0 cpr_top
Xload dout 0 0 vddd vddd dout_load sky130_fd_sc_hd__inv_2
Cwire dout 0 30f

.control
set num_threads=1
save v(dout) v(ready) v(xdut.fast) v(xdut.slow) v(xdut.acq)
save v(xdut.xrx.xocl.storep) v(xdut.xrx.xocl.storen) v(xdut.xrx.xocl.ap) v(xdut.xrx.xocl.an)
tran 10p $&tend_run 0 100p

* fast windows: the one at wake-up, and the burst's
let fastv = v(xdut.fast)
meas tran fast_wake_rise when fastv=0.9 rise=1
meas tran fast_wake_fall when fastv=0.9 fall=1
meas tran fast_burst_rise when fastv=0.9 rise=2
meas tran fast_burst_fall when fastv=0.9 fall=2
let fast_wake_ns = (fast_wake_fall - fast_wake_rise) * 1e9
let fast_burst_ns = (fast_burst_fall - fast_burst_rise) * 1e9
let fast_delay_ns = (fast_burst_rise - tburst) * 1e9
meas tran ready_us when v(ready)=0.9 rise=1
let ready_us = ready_us * 1e6
print fast_wake_ns fast_burst_ns fast_delay_ns ready_us

* store against the pre-filter, at READY and when the burst's FAST falls
let store_cm = (v(xdut.xrx.xocl.storep) + v(xdut.xrx.xocl.storen)) / 2
let store_diff = v(xdut.xrx.xocl.storep) - v(xdut.xrx.xocl.storen)
let filter_cm = (v(xdut.xrx.xocl.ap) + v(xdut.xrx.xocl.an)) / 2
let filter_diff = v(xdut.xrx.xocl.ap) - v(xdut.xrx.xocl.an)
meas tran ready_s when v(ready)=0.9 rise=1
meas tran store_cm_ready_v find store_cm at=$&ready_s
meas tran filter_cm_ready_v find filter_cm at=$&ready_s
meas tran store_diff_ready_mv find store_diff at=$&ready_s
meas tran store_cm_fast_end_v find store_cm at=$&fast_burst_fall
meas tran filter_cm_fast_end_v find filter_cm at=$&fast_burst_fall
meas tran store_diff_fast_end_mv find store_diff at=$&fast_burst_fall
meas tran filter_diff_fast_end_mv find filter_diff at=$&fast_burst_fall
let store_diff_ready_mv = store_diff_ready_mv * 1e3
let store_diff_fast_end_mv = store_diff_fast_end_mv * 1e3
let filter_diff_fast_end_mv = filter_diff_fast_end_mv * 1e3
print store_cm_ready_v filter_cm_ready_v store_diff_ready_mv
print store_cm_fast_end_v filter_cm_fast_end_v store_diff_fast_end_mv filter_diff_fast_end_mv

* DOUT after PD rises within the window
if pdflag > 0
  meas tran dout_after_pd max v(dout) from=$&tpdlate to=$&tend_run
  print dout_after_pd
end
wrdata dout.txt v(dout)
wrdata controls.txt v(ready) v(xdut.fast) v(xdut.slow) v(xdut.acq)
.endc
.end
