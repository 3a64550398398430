* offset-cancellation loop gain under constant light, tracking (path 0) or acquisition (path 1)
* The light is held at half of ipp with no data, so each photodiode carries ipp/2 of average current.
* The limiter is then linear and the V-to-I converter carries the whole correction, which is where
* the tracking gain is highest. One chain holds both breaks of ocl_loop: the one under test has the
* 1 GH choke and 1 F injection, the other a 1 pH choke and 1 aF, which close it at every frequency.
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/ocl_chain.sp
.include $ROOT/design/cpr_la.sp

.param chokt = {1g * (1 - path) + 1p * path}
.param injt = {1 * (1 - path) + 1a * path}
.param choka = {1g * path + 1p * (1 - path)}
.param inja = {1 * path + 1a * (1 - path)}
.csparam under = {path}

XRX LAP LAN TIAP TIAN SLP SLN STP STN ocl_chain acq={path * vdd} ipp={ipp} light=0.5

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

* start Newton near the working point
* The closed loop also has a DC solution with VINT near VSS and the limiter railed, which an
* operating point at ss_cold reached without this hint. VINT sits near 0.6 V in the dark and
* rises by about 6 mV per uA of average current.
.nodeset v(xrx.xocl.vint)={0.6 + 3000 * ipp} v(xrx.xocl.vt)={0.6 + 3000 * ipp}

.control
set num_threads=1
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
