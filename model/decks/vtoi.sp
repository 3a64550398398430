* V-to-I of cpr_ocl: correction current per photodiode against the integrator's level
* The integrator and the sense inputs are held by sources, and the correction outputs at
* mid-supply as in ocl_track.sp. Against the closed loop at constant light (0 to 110 uA), this
* read the same current within 0.1 uA at tt, ss_cold and ff_hot.

* supplies
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 0.5

* bias, awake
Vpd pd 0 0
Xbias vdda 0 pd pda pdb vmid ib_tia ib_la1 ib_la2 ib_la3 ib_dsc ib_ocl cpr_bias
Cw_vmid vmid 0 20f

* offset loop in slow tracking, its inputs at mid-supply
Vlap lap 0 {vdd/2}
Vlan lan 0 {vdd/2}
Vtiap tiap 0 {vdd/2}
Vtian tian 0 {vdd/2}
Vacq acq 0 0
Vfast fast 0 0
Vslow slow 0 {vdd}
Vcorrp corrp 0 {vdd/2}
Vcorrn corrn 0 {vdd/2}
Xocl lap lan tiap tian acq fast slow ib_ocl pda pdb corrp corrn agc vdda 0 cpr_ocl
Cw_agc agc 0 20f
Vint xocl.vint 0 0.7

.control
set num_threads=1
dc vint 0.55 1.3 0.01
* sourced into INP and sunk from INN, as the light on each photodiode needs
let correction = (i(vcorrp) - i(vcorrn)) / 2
wrdata vtoi.txt correction
.endc
.end
