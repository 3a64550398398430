* charge into VINT when ACQ falls (100 ns) and when SLOW rises (tslow), both sense inputs of cpr_ocl frozen, with the nodes that carry it
* As in ocl_steps.sp, a 1 GH choke and 1 F hold each sense input at its operating point, so VINT
* moves only by what the switching of cpr_ocl puts into it. With trkzero=1 both tracking inputs
* take LAP, so the tracking OTA sees no input: with LAN on its second input it sits at the
* acquisition null's distance from its own, and VINT ramps from it once the fade has ended
* (3.1 mV/us at tt, 8.8 at ss_cold and -11.7 at ff_hot before SLOW).
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/design/cpr_la.sp
.param ipp=1e-5
* SLOW past the run's end leaves the switch to AHOLD's own timeout
.param tslow=400n
.csparam tslow_before={tslow - 5n}
.csparam tslow_after={tslow + 790n}
.param trkzero=1

VSUP VSRC 0 {vdd}
RSA VSRC VDDA 0.5
RSP VSRC VPD 0.5
VPD PD 0 0
VACQ ACQ 0 pwl(0 {vdd} 100n {vdd} 100.3n 0)
VFAST FAST 0 0
VSLOW SLOW 0 pwl(0 0 {tslow} 0 {tslow + 0.3n} {vdd})
VL LIGHT 0 0.5
XBIAS VDDA 0 PD PDA PDB VMID IBT IBL1 IBL2 IBL3 IBD IBO cpr_bias
XTIA INP INN TIAP TIAN INP INN CMO CMO VMID AGC IBT PDA PDB VDDA 0 cpr_tia
XD1 INP 0 LIGHT cpr_photodiode ipp={ipp}
XD2 VPD INN LIGHT cpr_photodiode ipp={ipp}
XLA TIAP TIAN LAP LAN IBL1 IBL2 IBL3 VDDA 0 cpr_la
XOCL SLP SLN STP STN ACQ FAST SLOW IBO PDA PDB INP INN AGC VDDA 0 cpr_ocl

* frozen sense inputs
L1 LAP SLP 1g
RZ1 LAN SLNX {trkzero ? 1g : 1}
RZ2 LAP SLNY {trkzero ? 1 : 1g}
L2 SLNX SLN 1g
L2B SLNY SLN 1g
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

* Gear as in ocl_steps.sp, and KLU: the default solver stopped at the first step at ss_cold once
* the charge returns were in cpr_ocl.
.options method=gear
.options klu
.control
set num_threads=1
save v(xocl.vint) v(xocl.mira) v(xocl.taref) v(xocl.mir)
tran 0.1n 3u 0 2n

* steps: the fade to SLOW, 0.8 us after SLOW, and the drift left from 2 to 3 us
meas tran vint_acq find v(xocl.vint) at=95n
meas tran vint_slow find v(xocl.vint) at=$&tslow_before
meas tran vint_after find v(xocl.vint) at=$&tslow_after
meas tran vint_2u find v(xocl.vint) at=2u
meas tran vint_3u find v(xocl.vint) at=2.99u
let acq_step_mv = (vint_slow - vint_acq) * 1000
let slow_step_mv = (vint_after - vint_slow) * 1000
let late_slope_mv_us = (vint_3u - vint_2u) * 1000

* moves of the mirror nodes and of the tail reference
meas tran mira_acq find v(xocl.mira) at=95n
meas tran mira_slow find v(xocl.mira) at=$&tslow_before
meas tran taref_acq find v(xocl.taref) at=95n
meas tran taref_slow find v(xocl.taref) at=$&tslow_before
meas tran mir_slow find v(xocl.mir) at=$&tslow_before
meas tran mir_end find v(xocl.mir) at=2.99u
let mira_move = mira_slow - mira_acq
let taref_move = taref_slow - taref_acq
let mir_move = mir_end - mir_slow
print acq_step_mv slow_step_mv late_slope_mv_us mira_move taref_move mir_move
wrdata kicks.txt v(xocl.vint) v(xocl.mira) v(xocl.taref) v(xocl.mir)
.endc
.end
