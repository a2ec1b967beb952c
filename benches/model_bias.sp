* Lirem linear-mode gate bias for the model

.include ip/lirem_ref.sp
.include ip/lirem_mirror.sp
.include ip/lirem_switch.sp

* supplies; EN rises at 100 ns with MODE already high
vvbias vbias_src 0 {vdd}
rvbias vbias_src vbias 1
ven en_src 0 pwl(0 0 100n 0 110n {vdd})
ren en_src en 100
vmode mode 0 {vdd}

* bias chain loaded by the switch stage, its drive held low and its drain at VPA
xref vbias 0 en iref_p iref_n lirem_ref
xmirror vbias 0 en mode iref_p iref_n irep vrep vg lirem_mirror
xswitch 0 drv vg irep vrep drain lirem_switch
rdrv drv 0 10
vdrain drain 0 {vpa}

.option method=gear
.save v(vg)

.control
set num_threads=1
tran 10n 8u 0 20n

* two late windows, so that the script can check that the bias has settled
let failed = -1e9
let vg_early = failed
let vg_late = failed
meas tran vg_early avg v(vg) from=6u to=7u
meas tran vg_late avg v(vg) from=7u to=8u
echo "bias_early_v = $&vg_early"
echo "bias_v = $&vg_late"
.endc

.end
