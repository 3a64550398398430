* the offset loop's nulls in the dark, at the TIA output: acquisition, tracking, and tracking while SLOW
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/design/cpr_la.sp
.include $ROOT/design/cpr_rx.sp
.param ipp=1e-5

* supplies
Vdda vdda_src 0 {vdd}
Vddd vddd_src 0 {vdd}
Vpd vpd_src 0 {vdd}
Vbench vbench 0 {vdd}
Rdda vdda_src vdda 0.5
Rddd vddd_src vddd 0.5
Rpd vpd_src vpd 0.5

* dark photodiodes
Vlight light 0 0
XD1 inp 0 light cpr_photodiode ipp={ipp}
XD2 vpd inn light cpr_photodiode ipp={ipp}

* PD falls at 20 ns, ACQ from 0.1 to 3 us, tracking alone to 8 us, then SLOW
Vpdn pd_src 0 pwl(0 {vdd} 20n {vdd} 20.3n 0)
Vacq acq_src 0 pwl(0 0 100n 0 100.3n {vdd} 3u {vdd} 3.0003u 0)
Vslow slow_src 0 pwl(0 0 8u 0 8.0003u {vdd})
Rpd_src pd_src pd_in 100
Racq_src acq_src acq_in 100
Rslow_src slow_src slow_in 100
Xbpd pd_in 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
Xbacq acq_in 0 0 vbench vbench acq sky130_fd_sc_hd__buf_2
Xbslow slow_in 0 0 vbench vbench slow sky130_fd_sc_hd__buf_2
Xbready slow_in 0 0 vbench vbench ready sky130_fd_sc_hd__buf_2
Cw_acq acq 0 20f
Cw_slow slow 0 20f
Cw_ready ready 0 20f
Vfast fast 0 0

Xdut inp inn dout ready acq fast slow pd vdda vddd 0 cpr_rx
Xload dout 0 0 vddd vddd dout_load sky130_fd_sc_hd__inv_2
Cwire dout 0 30f

.options klu
.control
set num_threads=1
save v(xdut.tiap) v(xdut.tian) v(xdut.lap) v(xdut.lan) v(xdut.xocl.vint)
tran 1n 24u 0 5n
let tia = v(xdut.tiap) - v(xdut.tian)
let la = v(xdut.lap) - v(xdut.lan)
meas tran acq_null find tia at=2.95u
meas tran track_null find tia at=7.95u
meas tran slow_null find tia at=23.9u
meas tran acq_la find la at=2.95u
meas tran track_la find la at=7.95u
meas tran slow_la find la at=23.9u
meas tran vint_acq find v(xdut.xocl.vint) at=2.95u
meas tran vint_track find v(xdut.xocl.vint) at=7.95u
meas tran vint_slow find v(xdut.xocl.vint) at=23.9u
let acq_to_track_mv = (track_null - acq_null) * 1000
let track_to_slow_mv = (slow_null - track_null) * 1000
let acq_null_mv = acq_null * 1000
let track_la_mv = track_la * 1000
let slow_la_mv = slow_la * 1000
print acq_null_mv acq_to_track_mv track_to_slow_mv track_la_mv slow_la_mv
.endc
.end
