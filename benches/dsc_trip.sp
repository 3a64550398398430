* trip point of cpr_dsc and its inverter, fed by the limiter and loaded by cpr_outbuf
.include $ROOT/design/cpr_la.sp

* supplies
Vdda vdda_src 0 {vdd}
Vddd vddd_src 0 {vdd}
Vbench vbench 0 {vdd}
Rdda vdda_src vdda 0.5
Rddd vddd_src vddd 0.5

* bias, awake
Vpd pd 0 0
Xbias vdda 0 pd pda pdb vmid ib_tia ib_la1 ib_la2 ib_la3 ib_dsc ib_ocl cpr_bias
Cw_vmid vmid 0 20f

* Differential input about VMID, as the TIA's common-mode loop holds it, through about the
* TIA's output resistance.
Vdiff vd 0 dc 0
Ecmp srcp 0 vol = 'v(vmid) + v(vd)/2'
Ecmn srcn 0 vol = 'v(vmid) - v(vd)/2'
Rsp srcp tiap 1k
Rsn srcn tian 1k
Cw_tiap tiap 0 10f
Cw_tian tian 0 10f

* limiter, DSC and output buffer as in cpr_rx
Xla tiap tian lap lan ib_la1 ib_la2 ib_la3 vdda 0 cpr_la
Xdsc lap lan data ib_dsc pda pdb vdda 0 cpr_dsc
Xout data pd ready dout vddd 0 cpr_outbuf
Cw_lap lap 0 15f
Cw_lan lan 0 15f
Cw_data data 0 10f
Vready ready_src 0 {vdd}
Rready ready_src ready 1k

* The offset loop's tracking ladders load the limiter output and set part of its common mode.
* The loop stays open: its correction outputs go into the bench's stand-in for the TIA inputs.
Vcorr vcorr 0 {vdd/2}
Xocl lap lan tiap tian 0 0 0 ib_ocl pda pdb vcorr vcorr agc vdda 0 cpr_ocl
Cw_agc agc 0 20f

* DOUT load
Xload dout 0 0 vddd vddd dout_load sky130_fd_sc_hd__inv_2
Cwire dout 0 30f

* Nearly every point of both sweeps fails plain Newton and is found by gmin stepping, which
* starts from zero, so the plain attempt of the fallback is skipped. The sweep's own attempt keeps
* the default limit, since 200 iterations found no more points.
.option noopiter
.control
set num_threads=1
* coarse sweep, then 10 uV steps over 1 mV around the trip
* The limiter's gain of about 27 makes that about 0.3 mV at the DSC input, interpolated.
dc Vdiff -20m 20m 0.5m
let over = v(data) - v(vddd) / 2
meas dc coarse_v find v(vd) when over=0 cross=1
let low = coarse_v - 0.5m
let high = coarse_v + 0.5m
dc Vdiff $&low $&high 10u

let vin = v(lap) - v(lan)
let vcm = (v(lap) + v(lan)) / 2
let data_over = v(data) - v(vddd) / 2
let dout_over = v(dout) - v(vddd) / 2
meas dc trip_v find vin when data_over=0 cross=1
meas dc trip_dout_v find vin when dout_over=0 cross=1
meas dc cm_v find vcm when data_over=0 cross=1
let trip_error_mv = trip_v * 1000
let dout_trip_error_mv = trip_dout_v * 1000
let dsc_input_cm_v = cm_v
print trip_error_mv dout_trip_error_mv dsc_input_cm_v
.endc
.end
