* wake-up under stress: a limiter input offset vos, which the acquisition path cannot see; PD
* released at trel, which moves the fall of ACQ along the PRBS7 pattern; and a clock period tclk.
* cpr_top is rebuilt from its leaves with a bench source between the TIA output and the limiter.
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/prbs7_light.sp
.include $ROOT/design/cpr_la.sp
.param ipp=1e-5
.param vos=0
.param trel=50n
.param tclk=20n

* cpr_rx with the offset source, otherwise as design/cpr_rx.sp
.subckt rx_offset INP INN DOUT READY ACQ FAST SLOW PD VDDA VDDD VSS
Xbias VDDA VSS PD PDA PDB VMID IB_TIA IB_LA1 IB_LA2 IB_LA3 IB_DSC IB_OCL cpr_bias
Xtia INP INN TIAP TIAN INP INN CMO CMO VMID AGC IB_TIA PDA PDB VDDA VSS cpr_tia
Vos TIAP TIAP_LA dc {vos}
Xla TIAP_LA TIAN LAP LAN IB_LA1 IB_LA2 IB_LA3 VDDA VSS cpr_la
Xdsc LAP LAN DATA IB_DSC PDA PDB VDDA VSS cpr_dsc
Xout DATA PD READY DOUT VDDD VSS cpr_outbuf
Xocl LAP LAN TIAP TIAN ACQ FAST SLOW IB_OCL PDA PDB INP INN AGC VDDA VSS cpr_ocl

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
.ends rx_offset

.subckt top_offset INP INN DOUT READY PD CLK BURST VDDA VDDD VSS
Xrx INP INN DOUT READY ACQ FAST SLOW PD VDDA VDDD VSS rx_offset
Xseq CLK PD BURST ACQ FAST SLOW READY VDDD VSS cpr_wake_seq
Cw_acq ACQ VSS 20f
Cw_fast FAST VSS 20f
Cw_slow SLOW VSS 20f
Cw_ready READY VSS 20f
.ends top_offset


* supplies
Vdda vdda_src 0 {vdd}
Vddd vddd_src 0 {vdd}
Vpd vpd_src 0 {vdd}
Vbench vbench 0 {vdd}
Rdda vdda_src vdda 0.5
Rddd vddd_src vddd 0.5
Rpd vpd_src vpd 0.5

* light and photodiodes
Xlight light 0 cpr_prbs7_light
XD1 inp 0 light cpr_photodiode ipp={ipp}
XD2 vpd inn light cpr_photodiode ipp={ipp}

* clock of period tclk and PD release at trel, through kit buffers
Vclk clk_src 0 pulse(0 {vdd} 3n 300p 300p {tclk/2-0.3e-9} {tclk})
Vpdn pd_src 0 pwl(0 {vdd} {trel} {vdd} {trel+0.3e-9} 0)
Rclk clk_src clk_in 100
Rpdn pd_src pd_in 100
Xbclk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Xbpd pd_in 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
Rburst_src 0 burst_in 100
Xbburst burst_in 0 0 vbench vbench burst sky130_fd_sc_hd__buf_2

Xdut inp inn dout ready pd clk burst vdda vddd 0 top_offset
Xload dout 0 0 vddd vddd dout_load sky130_fd_sc_hd__inv_2
Cwire dout 0 30f

.control
set num_threads=1
save v(dout) v(ready) v(pd)
* A 0.5 ns step ceiling read 0.06 UI more PWD at 10 uA pp than 100 ps does; 100 ps agrees
* with the eye bench's 5 ps within 0.01 UI.
tran 10p 3.4u 0 100p
wrdata wake.txt v(dout) v(ready) v(pd)
.endc
.end
