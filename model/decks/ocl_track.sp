* tracking path of cpr_ocl against the limiter output: pre-filter pole and the integrator's rate
* The limiter is driven about VMID and its outputs feed cpr_ocl as in cpr_rx. The correction
* outputs sit at mid-supply. Each short run starts with the integrator held at 0.6 V and reads
* the rate at which the tracking OTA charges it, at one limiter output level.
.include $ROOT/design/cpr_la.sp

* supplies
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 0.5

* bias, awake
Vpd pd 0 0
Xbias vdda 0 pd pda pdb vmid ib_tia ib_la1 ib_la2 ib_la3 ib_dsc ib_ocl cpr_bias
Cw_vmid vmid 0 20f

* differential drive about VMID through about the TIA's output resistance
Vdiff vd 0 dc 0 ac 1
Ecmp srcp 0 vol = 'v(vmid) + v(vd)/2'
Ecmn srcn 0 vol = 'v(vmid) - v(vd)/2'
Rsp srcp tiap 1k
Rsn srcn tian 1k
Cw_tiap tiap 0 10f
Cw_tian tian 0 10f

Xla tiap tian lap lan ib_la1 ib_la2 ib_la3 vdda 0 cpr_la
Cw_lap lap 0 15f
Cw_lan lan 0 15f

* offset loop, tracking only, correction outputs held at mid-supply
Vacq acq 0 0
Vfast fast 0 0
Vslow slow 0 0
Vcorr vcorr 0 {vdd/2}
Xocl lap lan tiap tian acq fast slow ib_ocl pda pdb vcorr vcorr agc vdda 0 cpr_ocl
Cw_agc agc 0 20f

.ic v(xocl.vint)=0.6
.control
set num_threads=1
save v(lap) v(lan) v(xocl.sp) v(xocl.sn) v(xocl.vint)
ac dec 20 10k 1g
let prefilter = (v(xocl.sp) - v(xocl.sn)) / (v(lap) - v(lan))
wrdata prefilter.txt prefilter
foreach level -20m -6m -3m -2m -1m -0.5m 0 0.5m 1m 2m 3m 6m 20m
  alter vdiff dc=$level
  tran 0.2n 30n 0 0.2n
  let lim = v(lap) - v(lan)
  meas tran lim_level find lim at=20n
  meas tran vint_a find v(xocl.vint) at=10n
  meas tran vint_b find v(xocl.vint) at=30n
  let rate = (vint_b - vint_a) / 20n
  echo "track_rate $&lim_level $&rate"
end
.endc
.end
