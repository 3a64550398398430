TIA common-mode loop gain, Tian injection between CMFB output and load gates
.option scale=1e-6
.include design/cpr_bias.sp
.include design/cpr_tia.sp
.include $ROOT/benches/lib/photodiode.sp

* one receiver front end with its own supplies
.subckt loop_front INP INN FBP FBN CMO CMG agc=0 light=0.5 icancel=0
VSUP VSRC 0 {vdd}
RSA VSRC VDDA 0.5
RSP VSRC VPD 0.5
RSS VSS 0 0.5
VPD PD 0 0
VAGC AGC 0 {agc}
VL LIGHT 0 {light}
XBIAS VDDA VSS PD PDA PDB VMID IBT IBL1 IBL2 IBL3 IBD IBO cpr_bias
XTIA INP INN OUTP OUTN FBP FBN CMO CMG VMID AGC IBT PDA PDB VDDA VSS cpr_tia
XD1 INP VSS LIGHT cpr_photodiode ipp=1e-5
XD2 VPD INN LIGHT cpr_photodiode ipp=1e-5
* The average of the bright case is taken out at the inputs by ideal bench sources,
* which stand in for the offset-cancellation output pair.
ICP 0 INP {icancel}
ICN INN 0 {icancel}
XL1 IBL1 IBL1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 IBL2 IBL2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 IBL3 IBL3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 IBD IBD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 IBO IBO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* limiter input load
COP OUTP VSS 30f
CON OUTN VSS 30f
.ends loop_front

* dim case, shunt off: 5 uA average per diode
XDIM INPA INNA INPA INNA CMOA CMGA loop_front agc=0 light=0.5 icancel=0
* bright case, shunt fully on: 100 uA average per diode, cancelled
XBRT INPB INNB INPB INNB CMOB CMGB loop_front agc={vdd} light=10 icancel=1e-4

* break at the load gates, return side at CMO
VBA CMOA CMGA dc 0 ac 1
IIA 0 CMOA dc 0 ac 0
VBB CMOB CMGB dc 0 ac 1
IIB 0 CMOB dc 0 ac 0

.control
set num_threads=1
ac dec 40 1e5 2e10
let vxa = v(cmoa)
let iia = i(vba)
let vxb = v(cmob)
let iib = i(vbb)

alter vba acmag=0
alter vbb acmag=0
alter iia acmag=1
alter iib acmag=1
ac dec 40 1e5 2e10
let vxa2 = v(cmoa)
let iia2 = i(vba)
let vxb2 = v(cmob)
let iib2 = i(vbb)

* Tian's formula, loop gain positive for negative feedback
let ta = -1/(1-1/(2*(ac1.iia*vxa2 - ac1.vxa*iia2) + ac1.vxa + iia2))
let tb = -1/(1-1/(2*(ac1.iib*vxb2 - ac1.vxb*iib2) + ac1.vxb + iib2))
let tadb = db(ta)
let tbdb = db(tb)
let pha = 180 + cph(ta)*180/pi
let phb = 180 + cph(tb)*180/pi
meas ac dca find tadb at=1e5
meas ac dcb find tbdb at=1e5
meas ac fca when tadb=0 fall=1
meas ac fcb when tbdb=0 fall=1
meas ac pma find pha when tadb=0 fall=1
meas ac pmb find phb when tbdb=0 fall=1
let pm = min(pma, pmb)
echo "pm_dim_deg = $&pma"
echo "pm_bright_deg = $&pmb"
echo "pm_deg = $&pm"
.endc
.end
