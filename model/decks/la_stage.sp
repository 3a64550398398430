* one limiter stage, driven about VMID and loaded by a second stage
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
Rsp srcp inp 100
Rsn srcn inn 100

X1 inp inn outp outn ib_la1 vdda 0 cpr_la_stage
X2 outp outn midp midn ib_la2 vdda 0 cpr_la_stage

.control
set num_threads=1
save v(outp) v(outn)
dc Vdiff -0.4 0.4 0.005
let vout = v(outp) - v(outn)
wrdata la_dc.txt vout
ac dec 50 1meg 10g
let gain = v(outp) - v(outn)
wrdata la_ac.txt gain
.endc
.end
