* burst into cpr_rx as benches/burst.sp, with the offset loop's correction current probed
* burst_rx below is design/cpr_rx.sp with a 0 V source in each of cpr_ocl's correction outputs;
* tests/test_model.py holds the two alike. The deck writes the uncancelled current per photodiode:
* the burst's average light less the correction, against the correction before the burst.
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/burst_light.sp
.include $ROOT/design/cpr_la.sp
.param ipp=1e-5
.param ipp_prev=0
.param tclk=18.182n
.param fast_cycles=8
.param track_cycles=4
* the preamble's start in benches/lib/burst_light.sp
.param tburst=20n
.param tfast={tburst+tclk+0.3n}
.param tslow={tfast+(fast_cycles+track_cycles)*tclk}
.csparam light_step={(ipp-ipp_prev)/2}

.subckt burst_rx INP INN DOUT READY ACQ FAST SLOW PD VDDA VDDD VSS
Xbias VDDA VSS PD PDA PDB VMID IB_TIA IB_LA1 IB_LA2 IB_LA3 IB_DSC IB_OCL cpr_bias
Xtia INP INN TIAP TIAN INP INN CMO CMO VMID AGC IB_TIA PDA PDB VDDA VSS cpr_tia
Xla TIAP TIAN LAP LAN IB_LA1 IB_LA2 IB_LA3 VDDA VSS cpr_la
Xdsc LAP LAN DATA IB_DSC PDA PDB VDDA VSS cpr_dsc
Xout DATA PD READY DOUT VDDD VSS cpr_outbuf
Xocl LAP LAN TIAP TIAN ACQ FAST SLOW IB_OCL PDA PDB CORRP CORRN AGC VDDA VSS cpr_ocl
Vcorrp CORRP INP 0
Vcorrn CORRN INN 0

* estimated wire loads
* Signal nets at about 0.1 fF/um of metal 2, bias lines run across the macro.
Cw_inp INP VSS 15f
Cw_inn INN VSS 15f
Cw_tiap TIAP VSS 10f
Cw_tian TIAN VSS 10f
Cw_lap LAP VSS 15f
Cw_lan LAN VSS 15f
Cw_data DATA VSS 10f
Cw_agc AGC VSS 20f
Cw_vmid VMID VSS 20f
Cw_ib1 IB_TIA VSS 30f
Cw_ib2 IB_LA1 VSS 30f
Cw_ib3 IB_LA2 VSS 30f
Cw_ib4 IB_LA3 VSS 30f
Cw_ib5 IB_DSC VSS 30f
Cw_ib6 IB_OCL VSS 30f
Cw_pda PDA VSS 30f
Cw_pdb PDB VSS 30f
.ends burst_rx

* supplies
Vdda vdda_src 0 {vdd}
Vddd vddd_src 0 {vdd}
Vpd vpd_src 0 {vdd}
Vbench vbench 0 {vdd}
Rdda vdda_src vdda 0.5
Rddd vddd_src vddd 0.5
Rpd vpd_src vpd 0.5

* light and photodiodes
* Vprev holds the previous level's average in units of the new pp and steps to 0 across the
* preamble's first edge, so the light ramps straight from the old average to the first one.
Vprev light burst pwl(0 {ipp_prev/(2*ipp)} {tburst-0.125n} {ipp_prev/(2*ipp)} {tburst+0.125n} 0)
Xlight burst 0 cpr_burst_light
XD1 inp 0 light cpr_photodiode ipp={ipp}
XD2 vpd inn light cpr_photodiode ipp={ipp}

* controls from kit buffers: awake, no acquisition
Rpd_src 0 pd_in 1k
Rready_src vbench ready_in 1k
Racq_src 0 acq_in 1k
Xbpd pd_in 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
Xbready ready_in 0 0 vbench vbench ready sky130_fd_sc_hd__buf_2
Xbacq acq_in 0 0 vbench vbench acq sky130_fd_sc_hd__buf_2

* burst window as the sequencer drives it
* BURST rises with the preamble and is sampled one clock later, 0.3 ns before FAST rises. SLOW
* falls with FAST and rises once the tracking window after FAST has ended.
Vfast fast_src 0 pwl(0 0 {tfast} 0 {tfast+0.3n} {vdd} {tfast+fast_cycles*tclk} {vdd} {tfast+fast_cycles*tclk+0.3n} 0)
Vslow slow_src 0 pwl(0 {vdd} {tfast} {vdd} {tfast+0.3n} 0 {tslow} 0 {tslow+0.3n} {vdd})
Rfast_src fast_src fast_in 100
Rslow_src slow_src slow_in 100
Xbfast fast_in 0 0 vbench vbench fast sky130_fd_sc_hd__buf_2
Xbslow slow_in 0 0 vbench vbench slow sky130_fd_sc_hd__buf_2

Xdut inp inn dout ready acq fast slow pd vdda vddd 0 burst_rx
Xload dout 0 0 vddd vddd dout_load sky130_fd_sc_hd__inv_2
Cwire dout 0 30f

.control
set num_threads=1
save v(dout) v(xdut.agc) i(v.xdut.vcorrp) i(v.xdut.vcorrn)
* the eye bench's 15 ps step ceiling
* The run ends once the payload's first 127 bits (340 to 657.5 ns) have reached DOUT.
tran 5p 670n 0 15p
wrdata dout.txt v(dout)
wrdata agc.txt v(xdut.agc)
let correction = (i(v.xdut.vcorrp) - i(v.xdut.vcorrn)) / 2
let uncancelled = correction[0] + light_step - correction
wrdata unc.txt uncancelled
.endc
.end
