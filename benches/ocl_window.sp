* the store's null window in cpr_ocl: the limiter's input swept about VMID, DC
* cpr_la drives cpr_ocl as in cpr_rx, with SLOW at 1 and ACQ at 0; the correction outputs sit at
* mid-supply.
.include $ROOT/design/cpr_la.sp
.csparam vhalf={vdd/2}

* supplies and bias
Vdda vdda 0 {vdd}
Vpd pd 0 0
Xbias vdda 0 pd pda pdb vmid ibt ibl1 ibl2 ibl3 ibd ibo cpr_bias
XDT ibt ibt 0 0 sky130_fd_pr__nfet_01v8 w=34.4 l=0.5 nf=2 ad=9.976 as=9.976 pd=69.96 ps=69.96
XDD ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

* limiter input, swept
Vdiff diff 0 0
Etiap tiap 0 vol='v(vmid) + v(diff)/2'
Etian tian 0 vol='v(vmid) - v(diff)/2'
Xla tiap tian lap lan ibl1 ibl2 ibl3 vdda 0 cpr_la
Cw_lap lap 0 15f
Cw_lan lan 0 15f

* the rest of cpr_ocl's ports
Vinp inp 0 {vdd/2}
Vinn inn 0 {vdd/2}
Vacq acq 0 0
Vfast fast 0 0
Vslow slow 0 {vdd}
Cagc agc 0 20f
Xocl lap lan tiap tian acq fast slow ibo pda pdb inp inn agc vdda 0 cpr_ocl

.control
set num_threads=1
dc Vdiff -50m 50m 0.2m
let window = v(xocl.dp) - v(xocl.dn)
meas dc window_low find window when v(xocl.follow)=$&vhalf rise=1
meas dc window_high find window when v(xocl.follow)=$&vhalf fall=1
meas dc pinned_low find window at=-49m
meas dc pinned_high find window at=49m
meas dc window_cm find v(xocl.dp) at=0
let window_low_mv = window_low * 1e3
let window_high_mv = window_high * 1e3
let pinned_low_mv = pinned_low * 1e3
let pinned_high_mv = pinned_high * 1e3
print window_low_mv window_high_mv pinned_low_mv pinned_high_mv window_cm
.endc
.end
