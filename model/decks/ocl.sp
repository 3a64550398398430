* offset loop at the average light of 10 uA pp, tracking, acquisition and fast paths broken at their
* sense inputs as in benches/ocl_loop.sp, with the correction current probed at the TIA inputs
* The V-to-I converter is several times steeper at 5 uA of correction than at its dark bias, so
* the loop's gain is taken at the light that the eye runs use.
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/design/cpr_la.sp

.subckt model_ocl_chain LAP LAN TIAP TIAN SLP SLN STP STN CP CN acq=0 fast=0 slow=0 ipp=1e-5 light=0.5
VSUP VSRC 0 {vdd}
RSA VSRC VDDA 0.5
RSP VSRC VPD 0.5
VPD PD 0 0
VACQ ACQ 0 {acq}
VFAST FAST 0 {fast}
VSLOW SLOW 0 {slow}
VL LIGHT 0 {light}
XBIAS VDDA 0 PD PDA PDB VMID IBT IBL1 IBL2 IBL3 IBD IBO cpr_bias
XTIA INP INN TIAP TIAN INP INN CMO CMO VMID AGC IBT PDA PDB VDDA 0 cpr_tia
XD1 INP 0 LIGHT cpr_photodiode ipp={ipp}
XD2 VPD INN LIGHT cpr_photodiode ipp={ipp}
XLA TIAP TIAN LAP LAN IBL1 IBL2 IBL3 VDDA 0 cpr_la
XDSC LAP LAN DATA IBD PDA PDB VDDA 0 cpr_dsc
XOCL SLP SLN STP STN ACQ FAST SLOW IBO PDA PDB CP CN AGC VDDA 0 cpr_ocl
* correction current probes, and the wire loads of cpr_rx
VCP CP INP 0
VCN CN INN 0
CWI1 INP 0 15f
CWI2 INN 0 15f
CWT1 TIAP 0 10f
CWT2 TIAN 0 10f
CWL1 LAP 0 15f
CWL2 LAN 0 15f
CWA AGC 0 20f
.ends model_ocl_chain

* tracking path, ACQ at 0
XTRK LAPA LANA TIAPA TIANA SLPA SLNA TIAPA TIANA CPA CNA model_ocl_chain acq=0
LTP LAPA SLPA 1g
LTN LANA SLNA 1g
CTP SLPA INJPA 1
CTN SLNA INJNA 1
VTP INJPA 0 dc 0 ac 0.5
VTN INJNA 0 dc 0 ac 0.5 180

* acquisition path, ACQ at 1
XACQ LAPB LANB TIAPB TIANB LAPB LANB STPB STNB CPB CNB model_ocl_chain acq={vdd}
LAP1 TIAPB STPB 1g
LAN1 TIANB STNB 1g
CAP1 STPB INJPB 1
CAN1 STNB INJNB 1
VAP INJPB 0 dc 0 ac 0.5
VAN INJNB 0 dc 0 ac 0.5 180

* tracking path in slow mode, SLOW at 1
XSLW LAPD LAND TIAPD TIAND SLPD SLND TIAPD TIAND CPD CND model_ocl_chain acq=0 slow={vdd}
LSP LAPD SLPD 1g
LSN LAND SLND 1g
CSP SLPD INJPD 1
CSN SLND INJND 1
VSP INJPD 0 dc 0 ac 0.5
VSN INJND 0 dc 0 ac 0.5 180

* fast path, FAST at 1, broken as the acquisition path
* SLOW is held at 1, a choke joins the store's two sides at DC only and 1 Ohm shorts each of its
* follow switches, as in benches/ocl_light.sp, so the operating point is the fast loop's own null
* and the store holds at every frequency shown.
XFST LAPC LANC TIAPC TIANC LAPC LANC STPC STNC CPC CNC model_ocl_chain acq=0 fast={vdd} slow={vdd}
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
save v(slpa) v(slna) v(stpb) v(stnb) v(slpd) v(slnd) v(stpc) v(stnc) v(xfst.xocl.ap) v(xfst.xocl.an)
save i(v.xtrk.vcp) i(v.xtrk.vcn) i(v.xacq.vcp) i(v.xacq.vcn) i(v.xslw.vcp) i(v.xslw.vcn) i(v.xfst.vcp) i(v.xfst.vcn)
ac dec 20 100 1g
* correction current per photodiode over the sense voltage, each path
let ktrk = (i(v.xtrk.vcp) - i(v.xtrk.vcn)) / 2 / (v(slpa) - v(slna))
let kacq = (i(v.xacq.vcp) - i(v.xacq.vcn)) / 2 / (v(stpb) - v(stnb))
let kslow = (i(v.xslw.vcp) - i(v.xslw.vcn)) / 2 / (v(slpd) - v(slnd))
let kfast = (i(v.xfst.vcp) - i(v.xfst.vcn)) / 2 / (v(stpc) - v(stnc))
* acquisition pre-filter with FAST at 1
let prefast = (v(xfst.xocl.ap) - v(xfst.xocl.an)) / (v(stpc) - v(stnc))
wrdata ocl_ac.txt ktrk kacq kslow kfast prefast

.endc
.end
