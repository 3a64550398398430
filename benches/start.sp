Bias start-up after PD release and after a supply ramp
.option scale=1e-6
.include design/cpr_bias.sp
.include design/cpr_tia.sp
.include $ROOT/benches/lib/photodiode.sp

* bias and TIA with their own supply, ramped or held by SUP
.subckt start_front SUP PDIN VMID IBT
RSA SUP VDDA 0.5
RSP SUP VPD 0.5
RSS VSS 0 0.5
RPD PDIN PD 50
XBIAS VDDA VSS PD PDA PDB VMID IBS IBL1 IBL2 IBL3 IBD IBO cpr_bias
VIB IBS IBT 0
XTIA INP INN OUTP OUTN INP INN CMO CMO VMID AGC IBT PDA PDB VDDA VSS cpr_tia
VAGC AGC 0 0
VL LIGHT 0 0.5
XD1 INP VSS LIGHT cpr_photodiode ipp=1e-5
XD2 VPD INN LIGHT cpr_photodiode ipp=1e-5
XL1 IBL1 IBL1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 IBL2 IBL2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 IBL3 IBL3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 IBD IBD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 IBO IBO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
COP OUTP VSS 30f
CON OUTN VSS 30f
.ends start_front

* PD falls at 100 ns with the supply on
VSA SUPA 0 {vdd}
VPDA PDA 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
XREL SUPA PDA VMIDA IBA start_front

* supply ramps over 1 us from 100 ns with PD low
* The macro's pins ask for PD at 1 during a ramp, for the sequencer's sake; the reference must
* still start by itself when PD is already low as the supply rises.
VSB SUPB 0 pwl(0 0 100n 0 1.1u {vdd})
VPDB PDB 0 0
XRMP SUPB PDB VMIDB IBB start_front

.control
set num_threads=1
tran 0.5n 3u
let iba = i(v.xrel.vib)
let ibb = i(v.xrmp.vib)
meas tran iba_end avg iba from=2.8u to=3u
meas tran ibb_end avg ibb from=2.8u to=3u
meas tran vma_end avg v(vmida) from=2.8u to=3u
meas tran vmb_end avg v(vmidb) from=2.8u to=3u

* last time outside the 2 % band, from PD release and from the end of the ramp
let outa = (abs(iba/iba_end - 1) gt 0.02) or (abs(v(vmida)/vma_end - 1) gt 0.02)
let outb = (abs(ibb/ibb_end - 1) gt 0.02) or (abs(v(vmidb)/vmb_end - 1) gt 0.02)
let ta = (vecmax(time*outa) - 100e-9)*1e9
let tb = (vecmax(time*outb) - 1.1e-6)*1e9
let start = max(ta, tb)

* A reference still off at the end of the run has not started, however steady it is, so it
* counts as never settling. Started, it gives 36 to 72 uA over the corners; off, picoamperes.
let dead = (iba_end lt 10e-6) or (ibb_end lt 10e-6)
if dead
  let start = 2900
end
let ibu = iba_end*1e6
let ibr = ibb_end*1e6
echo "ib_tia_ua = $&ibu"
echo "ib_tia_ramp_ua = $&ibr"
echo "start_release_ns = $&ta"
echo "start_ramp_ns = $&tb"
echo "start_ns = $&start"
.endc
.end
