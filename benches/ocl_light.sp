* offset-cancellation loop gain under constant light: tracking (path 0), acquisition (path 1) or
* the fast loop (path 2)
* The light is held at half of ipp with no data, so each photodiode carries ipp/2 of average current.
* The limiter is then linear and the V-to-I converter carries the whole correction, which is where
* the tracking gain is highest. One chain holds both breaks of ocl_loop: the one under test has the
* 1 GH choke and 1 F injection, the other a 1 pH choke and 1 aF, which close it at every frequency.
* The fast loop senses the TIA output as the acquisition path does, so it uses the same break.
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/ocl_chain.sp
.include $ROOT/design/cpr_la.sp

.param chokt = {path == 0 ? 1g : 1p}
.param injt = {path == 0 ? 1 : 1a}
.param choka = {path == 0 ? 1p : 1g}
.param inja = {path == 0 ? 1a : 1}
.param fastmode = {path == 2 ? 1 : 0}
.csparam under = {min(path, 1)}

XRX LAP LAN TIAP TIAN SLP SLN STP STN ocl_chain acq={(path == 1 ? 1 : 0) * vdd} fast={fastmode * vdd}
+ slow={fastmode * vdd} ipp={ipp} light=0.5

* tracking break, between the limiter outputs and cpr_ocl
LTP LAP SLP {chokt}
LTN LAN SLN {chokt}
CTP SLP INJTP {injt}
CTN SLN INJTN {injt}
VTP INJTP 0 dc 0 ac 0.5
VTN INJTN 0 dc 0 ac 0.5 180

* acquisition break, between the TIA outputs and cpr_ocl
LAP1 TIAP STP {choka}
LAN1 TIAN STN {choka}
CAP1 STP INJAP {inja}
CAN1 STN INJAN {inja}
VAP INJAP 0 dc 0 ac 0.5
VAN INJAN 0 dc 0 ac 0.5 180

* The fast OTA compares the pre-filtered TIA output with its store. A choke joins the store's two
* sides at DC only, so the operating point is the fast loop's own null, as at the end of a window,
* and the store holds at every frequency shown. The choke is a short at DC and open above a few
* hertz in every path; outside the fast loop the store's pair is off.
LST xrx.xocl.storep xrx.xocl.storen 1g
* In the fast loop two resistors of 1 Ohm across the store's follow switches let it follow the
* pre-filtered TIA output through its 1 MOhm, as SLOW did before the null window: with the store's
* difference forced to zero the limiter can sit outside the window, which then opens the switches
* and leaves the store's common mode to leakage. In the other paths they are 1 TOhm.
RSFP xrx.xocl.storepr xrx.xocl.storep {path == 2 ? 1 : 1e12}
RSFN xrx.xocl.storenr xrx.xocl.storen {path == 2 ? 1 : 1e12}

* start Newton near the working point
* The closed loop also has a DC solution with VINT near VSS and the limiter railed, which an
* operating point at ss_cold reached without these hints. VINT sits near 0.7 V in the dark and
* rises by about 4.4 mV per uA of average current. The fast OTA's output and tail sources are
* held only by leakage and the switch devices while FAST is 0; without hints for them the
* operating point at ss_cold, 100 uA, path 1 failed to converge. The store sits at the TIA
* output's common mode, near VDDA/2; without hints for it the same run failed again once the
* store's precharge was added. With the acquisition tail on its own reference and the 40/1
* mirror, the same run needed hints for MIRA, TAILA and TAREF as well, and hints for the floor's
* two nodes then made it fail again, so the floor has none. With XCAR from AFADE to MIRA the
* same run failed again until AFADE had a hint at AFULL, a quarter of the supply.
.nodeset v(xrx.xocl.vint)={0.7 + 2200 * ipp} v(xrx.xocl.vt)={0.7 + 2200 * ipp} v(xrx.xocl.fout)={vdd*0.6} v(xrx.xocl.sourcea1)=0.3 v(xrx.xocl.sourcea2)=0.3 v(xrx.xocl.sourceb1)=0.3 v(xrx.xocl.sourceb2)=0.3
+ v(tiap)={vdd/2} v(tian)={vdd/2} v(lap)={vdd - 0.4} v(lan)={vdd - 0.4} v(xrx.xocl.aout)={0.7 + 2200 * ipp}
+ v(xrx.xocl.storep)={vdd/2} v(xrx.xocl.storen)={vdd/2} v(xrx.xocl.storecm)={vdd/2}
+ v(xrx.xocl.mira)={vdd - 0.8} v(xrx.xocl.taila)=0.2 v(xrx.xocl.taref)=0.65 v(xrx.xocl.afade)={vdd * 0.25}

.control
set num_threads=1
* An operating point of its own first: the one that ac works out alone lost the hint at ss_cold
* with 100 uA.
op
ac dec 50 100 1g

* loop gain T = -(returned / injected); phase margin is 180 deg plus the phase of T at |T| = 1
let ttrk = -(v(lap) - v(lan)) / (v(slp) - v(sln))
let tacq = -(v(tiap) - v(tian)) / (v(stp) - v(stn))
let t = ttrk * (1 - under) + tacq * under
let magt = mag(t)
let pht = cph(t) * 180 / pi
meas ac fc when magt=1 fall=1
meas ac ph_c find pht when magt=1 fall=1

* gain margin where the phase of T reaches -180 deg
meas ac f180 when pht=-180 fall=1
meas ac g180 find magt at=f180

let fc_khz = fc / 1e3
let gm_db = -20 * log10(g180)
let pm_deg = 180 + ph_c
print fc_khz gm_db pm_deg
.endc
.end
