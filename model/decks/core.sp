* TIA core with both photodiodes and the loads that it sees in cpr_rx
* cpr_ocl loads the inputs with its correction outputs and the outputs with its acquisition
* pre-filter. Its tracking path is closed through the one limiter stage here, so it cancels the
* average light with about a twentieth of the receiver's loop gain, far below the TIA's band.
.include $ROOT/benches/lib/photodiode.sp
.param ipp=1e-5
.csparam ipp_a={ipp}

* supplies
Vdda vdda_src 0 {vdd}
Vpd vpd_src 0 {vdd}
Vbench vbench 0 {vdd}
Rdda vdda_src vdda 0.5
Rpd vpd_src vpd 0.5

* light at its average with a unit AC part
Vlight light 0 dc 0.5 ac 1
XD1 inp 0 light cpr_photodiode ipp={ipp}
XD2 vpd inn light cpr_photodiode ipp={ipp}

* awake, tracking only
Rpd_src 0 pd_in 1k
Xbpd pd_in 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
Vacq acq 0 0
Vfast fast 0 0
Vslow slow 0 0

* The shunt is held off as in the dark, not driven by cpr_ocl's AGC level, so the model's TIA
* is the one that the specification's 5 uA rows describe whatever that level does.
Vagc agc_src 0 0
Ragc agc_src agc_tia 10k

Xbias vdda 0 pd pda pdb vmid ib_tia ib_la1 ib_la2 ib_la3 ib_dsc ib_ocl cpr_bias
Xtia inp inn outp outn inp inn cmo cmo vmid agc_tia ib_tia pda pdb vdda 0 cpr_tia
Xla outp outn lap lan ib_la1 vdda 0 cpr_la_stage
Xocl lap lan outp outn acq fast slow ib_ocl pda pdb inp inn agc vdda 0 cpr_ocl

* estimated wire loads of cpr_rx on the core's nets
Cw_inp inp 0 15f
Cw_inn inn 0 15f
Cw_outp outp 0 10f
Cw_outn outn 0 10f
Cw_lap lap 0 15f
Cw_lan lan 0 15f
Cw_agc agc 0 20f
Cw_vmid vmid 0 20f

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
ac dec 50 1meg 3g
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata core_ac.txt vin vout
.endc
.end
