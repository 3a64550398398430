* transimpedance of cpr_rx, both photodiodes, offset loop closed, ACQ low, 5 uA average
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

* light at its average with a unit AC part, so each diode carries ipp of AC current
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
* offset at the tracking sense point: with the loop closed and the limiter linear, the loop
* holds the limiter output at the tracking path's own input offset
op
let sense_offset_mv = abs(v(xdut.lap) - v(xdut.lan)) * 1000
print sense_offset_mv
save v(xdut.tiap) v(xdut.tian)
ac dec 100 1meg 3g
let zt = abs(v(xdut.tiap) - v(xdut.tian)) / ipp_a
let zt_db = db(zt)
meas ac zt_10meg_dbohm find zt_db at=10meg
let zt_edge = zt_10meg_dbohm - 3
meas ac bw_3db_hz when zt_db=zt_edge fall=last
let bw_3db_mhz = bw_3db_hz / 1e6
print bw_3db_mhz
* curve for the datasheet plot (make plots)
wrdata zt.txt zt_db
.endc
.end
