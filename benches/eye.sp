* eye of cpr_rx, PRBS7 at {ipp} pp from the operating point at average light
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/prbs7_light.sp
.include $ROOT/design/cpr_la.sp
.include $ROOT/design/cpr_rx.sp
.param ipp=1e-5
* Halving the 30 ps step ceiling moves the figures by under 0.002 UI at tt and ss_cold.
.param ceiling=30p
.csparam ceiling={ceiling}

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

* controls from kit buffers: awake, slow tracking as in the payload
Rpd_src 0 pd_in 1k
Rready_src vbench ready_in 1k
Racq_src 0 acq_in 1k
Rfast_src 0 fast_in 1k
Rslow_src vbench slow_in 1k
Xbpd pd_in 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
Xbready ready_in 0 0 vbench vbench ready sky130_fd_sc_hd__buf_2
Xbacq acq_in 0 0 vbench vbench acq sky130_fd_sc_hd__buf_2
Xbfast fast_in 0 0 vbench vbench fast sky130_fd_sc_hd__buf_2
Xbslow slow_in 0 0 vbench vbench slow sky130_fd_sc_hd__buf_2

Xdut inp inn dout ready acq fast slow pd vdda vddd 0 cpr_rx
Xload dout 0 0 vddd vddd dout_load sky130_fd_sc_hd__inv_2
Cwire dout 0 30f

.control
set num_threads=1
save v(dout) i(Vdda) i(Vddd)
* The eye (tools/eye.py --settle-ns 50) and the supply current are read over the last 132 bits.
* Windows that start anywhere from 15 to 330 ns read the same eye within 0.0006 UI.
tran 5p 380n 0 $&ceiling
rusage time
meas tran idda avg i(Vdda) from=50n to=380n
meas tran iddd avg i(Vddd) from=50n to=380n
let idd_ma = -(idda + iddd) * 1000
print idd_ma
wrdata dout.txt v(dout)
.endc
.end
