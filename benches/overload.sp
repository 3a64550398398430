* TIA overload at 200 uA pp: crossing spread and input excursion of cpr_rx's TIA, PRBS7
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/prbs7_light.sp
.include $ROOT/design/cpr_la.sp
.include $ROOT/design/cpr_rx.sp
.param ipp=2e-4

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
save v(xdut.tiap) v(xdut.tian) v(inp) v(inn) v(xdut.agc)
tran 5p 660n
* input excursion from its own mean, over the settled part
meas tran inp_avg avg v(inp) from=330n to=660n
meas tran inp_max max v(inp) from=330n to=660n
meas tran inp_min min v(inp) from=330n to=660n
meas tran agc_v avg v(xdut.agc) from=330n to=660n
let inp_dev_mv = max(inp_max - inp_avg, inp_avg - inp_min) * 1000
print inp_dev_mv
let tiad = v(xdut.tiap) - v(xdut.tian)
wrdata tia.txt tiad
.endc
.end
