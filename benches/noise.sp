* input-referred noise of cpr_rx, 1 to 400 MHz, over the transimpedance at 10 MHz, 5 uA average
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/design/cpr_la.sp
.include $ROOT/design/cpr_rx.sp
.param ipp=1e-5
.csparam ipp_a={ipp}

* supplies
Vdda vdda_src 0 {vdd}
Vddd vddd_src 0 {vdd}
Vpd vpd_src 0 {vdd}
Vbench vbench 0 {vdd}
Rdda vdda_src vdda 0.5
Rddd vddd_src vddd 0.5
Rpd vpd_src vpd 0.5

Vlight light 0 dc 0.5 ac 1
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
ac lin 1 10meg 10meg
let zt_mid = abs(v(xdut.tiap) - v(xdut.tian)) / ipp_a
let zt_mid_value = zt_mid
noise v(xdut.tiap, xdut.tian) Vlight dec 40 1meg 400meg
setplot noise2
let in_rms_ua = onoise_total / ac1.zt_mid_value * 1e6
print in_rms_ua
.endc
.end
