* receiver chain for the offset-loop benches
* The sense inputs of cpr_ocl (SLP SLN from the limiter, STP STN from the TIA) are ports, so that a
* deck can break either path. light sets the constant light as a fraction of ipp (0 is dark).
.subckt ocl_chain LAP LAN TIAP TIAN SLP SLN STP STN acq=0 fast=0 slow=0 ipp=1e-5 light=0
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
XOCL SLP SLN STP STN ACQ FAST SLOW IBO PDA PDB INP INN AGC VDDA 0 cpr_ocl

* wire loads as in cpr_rx
CWI1 INP 0 15f
CWI2 INN 0 15f
CWT1 TIAP 0 10f
CWT2 TIAN 0 10f
CWL1 LAP 0 15f
CWL2 LAN 0 15f
CWA AGC 0 20f
.ends ocl_chain
