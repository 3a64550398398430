* TIA core alone: both photodiodes, bias from cpr_bias, one limiter stage as load
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/design/cpr_bias.sp
.include $ROOT/design/cpr_la_stage.sp
.param ipp=1e-5
.csparam ipp_a={ipp}

* supplies
Vdda vdda_src 0 dc {vdd} ac 0
Vpd vpd_src 0 {vdd}
Vbench vbench 0 {vdd}
Rdda vdda_src vdda 0.5
Rpd vpd_src vpd 0.5

* light at its average with a unit AC part, so each diode carries ipp of AC current
Vlight light 0 dc 0.5 ac 1
XD1 inp 0 light cpr_photodiode ipp={ipp}
XD2 vpd inn light cpr_photodiode ipp={ipp}

* awake, shunt off as in the dark (AGC is the offset loop's replica output in cpr_rx)
Rpd_src 0 pd_in 1k
Xbpd pd_in 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
Vagc agc_src 0 0
Ragc agc_src agc 10k

* feedback and common-mode ports joined as in cpr_rx
Xbias vdda 0 pd pda pdb vmid ib_tia ib_la1 ib_la2 ib_la3 ib_dsc ib_ocl cpr_bias
Xtia inp inn outp outn inp inn cmo cmo vmid agc ib_tia pda pdb vdda 0 cpr_tia
Xla outp outn lap lan ib_la1 vdda 0 cpr_la_stage

.control
set num_threads=1
save v(outp) v(outn) v(vdda)

* systematic offset with both inputs at the same current: both diodes dark
alter vlight dc=0
op
let offset_dark_mv = abs(v(outp) - v(outn)) * 1000
print offset_dark_mv

* supply rejection, still dark
* Ripple on VDDA only. The diode supply stays clean, because D2's 1.48 pF would couple its
* ripple straight into INN.
alter vlight acmag=0
alter vdda acmag=1
ac lin 1 100meg 100meg
let psrr_100meg_db = db(abs(v(vdda)) / abs(v(outp) - v(outn)))
print psrr_100meg_db

* transimpedance at the average light
alter vdda acmag=0
alter vlight acmag=1
alter vlight dc=0.5
ac dec 100 1meg 3g
let zt = abs(v(outp) - v(outn)) / ipp_a
let zt_db = db(zt)
meas ac zt_10meg_dbohm find zt_db at=10meg
let zt_edge = zt_10meg_dbohm - 3
meas ac bw_3db_hz when zt_db=zt_edge fall=last
let bw_3db_mhz = bw_3db_hz / 1e6
print bw_3db_mhz
.endc
.end
