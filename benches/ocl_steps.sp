* charge into VINT when ACQ falls (100 ns) and when SLOW rises (400 ns), with both sense inputs of cpr_ocl frozen
* A 1 GH choke and 1 F hold each sense input at its operating point, so the loop is closed at DC
* and open over the run: VINT moves only by what the switching of cpr_ocl itself puts into it.
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/design/cpr_la.sp
.param ipp=1e-5

VSUP VSRC 0 {vdd}
RSA VSRC VDDA 0.5
RSP VSRC VPD 0.5
VPD PD 0 0
VACQ ACQ 0 pwl(0 {vdd} 100n {vdd} 100.3n 0)
VFAST FAST 0 0
VSLOW SLOW 0 pwl(0 0 400n 0 400.3n {vdd})
VL LIGHT 0 0.5
XBIAS VDDA 0 PD PDA PDB VMID IBT IBL1 IBL2 IBL3 IBD IBO cpr_bias
XTIA INP INN TIAP TIAN INP INN CMO CMO VMID AGC IBT PDA PDB VDDA 0 cpr_tia
XD1 INP 0 LIGHT cpr_photodiode ipp={ipp}
XD2 VPD INN LIGHT cpr_photodiode ipp={ipp}
XLA TIAP TIAN LAP LAN IBL1 IBL2 IBL3 VDDA 0 cpr_la
XOCL SLP SLN STP STN ACQ FAST SLOW IBO PDA PDB INP INN AGC VDDA 0 cpr_ocl

* frozen sense inputs
L1 LAP SLP 1g
L2 LAN SLN 1g
C1 SLP 0 1
C2 SLN 0 1
L3 TIAP STP 1g
L4 TIAN STN 1g
C3 STP 0 1
C4 STN 0 1

* wire loads as in cpr_rx
CWI1 INP 0 15f
CWI2 INN 0 15f
CWT1 TIAP 0 10f
CWT2 TIAN 0 10f
CWL1 LAP 0 15f
CWL2 LAN 0 15f
CWA AGC 0 20f

* Gear integration: the trapezoidal rule stopped at the first step at tt and ff_hot.
.options method=gear
.control
set num_threads=1
save v(xocl.vint)
tran 1n 1.2u 0 2n
meas tran before_acq find v(xocl.vint) at=95n
meas tran before_slow find v(xocl.vint) at=395n
meas tran end find v(xocl.vint) at=1.19u
let acq_step_mv = (before_slow - before_acq) * 1000
let slow_step_mv = (end - before_slow) * 1000
print acq_step_mv slow_step_mv
.endc
.end
