* offset-cancellation loop gain, dark: tracking path (ACQ 0), acquisition path (ACQ 1) and the fast loop
* Each path is broken at its own sense input of cpr_ocl: a 1 GH choke keeps the loop closed at DC,
* a 1 F capacitor injects the AC test voltage. Both inputs are high-impedance resistor dividers
* or pre-filters, so the voltage break loads the driving stage by less than 1 %.
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/ocl_chain.sp
.include $ROOT/design/cpr_la.sp

* tracking path, ACQ at 0: broken between the limiter outputs and cpr_ocl
XTRK LAPA LANA TIAPA TIANA SLPA SLNA TIAPA TIANA ocl_chain acq=0
LTP LAPA SLPA 1g
LTN LANA SLNA 1g
CTP SLPA INJPA 1
CTN SLNA INJNA 1
VTP INJPA 0 dc 0 ac 0.5
VTN INJNA 0 dc 0 ac 0.5 180

* acquisition path, ACQ at 1: broken between the TIA outputs and cpr_ocl
XACQ LAPB LANB TIAPB TIANB LAPB LANB STPB STNB ocl_chain acq={vdd}
LAP1 TIAPB STPB 1g
LAN1 TIANB STNB 1g
CAP1 STPB INJPB 1
CAN1 STNB INJNB 1
VAP INJPB 0 dc 0 ac 0.5
VAN INJNB 0 dc 0 ac 0.5 180

* fast loop, FAST at 1: broken as the acquisition path, with the store's sides joined at DC only and
* its follow switches shorted by 1 Ohm (see benches/ocl_light.sp)
XFST LAPC LANC TIAPC TIANC LAPC LANC STPC STNC ocl_chain acq=0 fast={vdd} slow={vdd}
LAP2 TIAPC STPC 1g
LAN2 TIANC STNC 1g
CAP2 STPC INJPC 1
CAN2 STNC INJNC 1
VFP INJPC 0 dc 0 ac 0.5
VFN INJNC 0 dc 0 ac 0.5 180
LST xfst.xocl.storep xfst.xocl.storen 1g
RSFP xfst.xocl.storepr xfst.xocl.storep 1
RSFN xfst.xocl.storenr xfst.xocl.storen 1

.control
set num_threads=1
ac dec 50 100 1g
* loop gain T = -(returned / injected); phase margin is 180 deg plus the phase of T at |T| = 1
let ta = -(v(lapa) - v(lana)) / (v(slpa) - v(slna))
let tb = -(v(tiapb) - v(tianb)) / (v(stpb) - v(stnb))
let tc = -(v(tiapc) - v(tianc)) / (v(stpc) - v(stnc))
let magc = mag(tc)
let phc = cph(tc) * 180 / pi
meas ac fcc when magc=1 fall=1
meas ac phc_c find phc when magc=1 fall=1
let pm_fast_deg = 180 + phc_c
let fc_fast_khz = fcc / 1e3
let maga = mag(ta)
let magb = mag(tb)
let pha = cph(ta) * 180 / pi
let phb = cph(tb) * 180 / pi
meas ac dca find maga at=100
meas ac dcb find magb at=100
meas ac fca when maga=1 fall=1
meas ac fcb when magb=1 fall=1
meas ac pha_c find pha when maga=1 fall=1
meas ac phb_c find phb when magb=1 fall=1
let pm_track_deg = 180 + pha_c
let pm_acq_deg = 180 + phb_c
let pm_deg = min(pm_track_deg, pm_acq_deg)
let fc_track_khz = fca / 1e3
let fc_acq_khz = fcb / 1e3
print fc_track_khz fc_acq_khz pm_track_deg pm_acq_deg pm_deg fc_fast_khz pm_fast_deg
.endc
.end
