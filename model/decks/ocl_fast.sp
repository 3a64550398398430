* fast path of cpr_ocl: the rate at which the fast OTA charges the integrator, against a step at its sense input
* The receiver chain sits at the average light of 10 uA pp with FAST at 1, at the fast loop's own
* null: SLOW is held at 1, a choke joins the store's two sides and 1 Ohm shorts each of its follow
* switches, as in ocl.sp. Each short run steps the sense input at 1 ns and reads the integrator's
* rate from 10 to 20 ns, while the chokes hold the TIA outputs apart from the sense input, so the
* loop stays open.
* The chokes are 1 mH and the injection 1 nF, which pass under 10 nA of the step in 20 ns. With
* the 1 GH and 1 F of ocl.sp, each run took thirty Newton iterations a time step.
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/ocl_chain.sp
.include $ROOT/design/cpr_la.sp
.param ipp=1e-5

XRX LAP LAN TIAP TIAN LAP LAN STP STN ocl_chain acq=0 fast={vdd} slow={vdd} ipp={ipp} light=0.5
LAP1 TIAP STP 1m
LAN1 TIAN STN 1m
CAP1 STP STEPP 1n
CAN1 STN STEPN 1n
LST xrx.xocl.storep xrx.xocl.storen 1m
RSFP xrx.xocl.storepr xrx.xocl.storep 1
RSFN xrx.xocl.storenr xrx.xocl.storen 1

* differential step of v(level) from 1 ns, 0.2 ns long
Vlevel level 0 0
BSP STEPP 0 v = 0.5 * v(level) * min(max((time - 1n) / 0.2n, 0), 1)
BSN STEPN 0 v = -0.5 * v(level) * min(max((time - 1n) / 0.2n, 0), 1)

.control
set num_threads=1
save v(stp) v(stn) v(xrx.xocl.vint)
foreach level -0.6 -0.3 -0.15 -0.08 -0.04 -0.02 0 0.02 0.04 0.08 0.15 0.3 0.6
  alter vlevel dc=$level
  tran 0.1n 20n 0 0.1n
  meas tran vint_a find v(xrx.xocl.vint) at=10n
  meas tran vint_b find v(xrx.xocl.vint) at=20n
  let rate = (vint_b - vint_a) / 10n
  echo "fast_rate $level $&rate"
end
.endc
.end
