* tracking sense gain with data: TIA core and limiter, offset loop open, PRBS7 at {ipp} pp
* The bench's sources take the average light away and add an offset current of +{delta} for the
* first PRBS7 period and -{delta} for the second, so the two periods differ only by the offset.
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/prbs7_light.sp
.include $ROOT/design/cpr_la.sp
.param ipp=1e-5
.param delta=0.5e-6
.param tswitch=327.5n

* supplies
Vdda vdda_src 0 {vdd}
Vpd vpd_src 0 {vdd}
Vbench vbench 0 {vdd}
Rdda vdda_src vdda 0.5
Rpd vpd_src vpd 0.5

* light, photodiodes, cancelled average and the offset step
Xlight light 0 cpr_prbs7_light
XD1 inp 0 light cpr_photodiode ipp={ipp}
XD2 vpd inn light cpr_photodiode ipp={ipp}
Iavp 0 inp pwl(0 {ipp/2+delta} {tswitch-50p} {ipp/2+delta} {tswitch+50p} {ipp/2-delta})
Iavn inn 0 pwl(0 {ipp/2+delta} {tswitch-50p} {ipp/2+delta} {tswitch+50p} {ipp/2-delta})

* awake, shunt off
Rpd_src 0 pd_in 1k
Xbpd pd_in 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
Vagc agc_src 0 0
Ragc agc_src agc 10k

Xbias vdda 0 pd pda pdb vmid ib_tia ib_la1 ib_la2 ib_la3 ib_dsc ib_ocl cpr_bias
Xtia inp inn tiap tian inp inn cmo cmo vmid agc ib_tia pda pdb vdda 0 cpr_tia
Xla tiap tian lap lan ib_la1 ib_la2 ib_la3 vdda 0 cpr_la

* wire loads of cpr_rx
Cw_inp inp 0 15f
Cw_inn inn 0 15f
Cw_tiap tiap 0 10f
Cw_tian tian 0 10f
Cw_lap lap 0 15f
Cw_lan lan 0 15f
Cw_vmid vmid 0 20f

.control
set num_threads=1
save v(lap) v(lan) v(tiap) v(tian)
tran 5p 645n 0 25p
let lim = v(lap) - v(lan)
let tia = v(tiap) - v(tian)
meas tran avg_plus avg lim from=20n to=327.5n
meas tran avg_minus avg lim from=337.5n to=645n
meas tran tia_plus avg tia from=20n to=327.5n
meas tran tia_minus avg tia from=337.5n to=645n
print avg_plus avg_minus tia_plus tia_minus
.endc
.end
