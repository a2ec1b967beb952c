* Lirem linear chain's large-signal transfer for the model

.include ip/lirem_predrv.sp
.include ip/lirem_drv.sp
.include ip/lirem_switch.sp
.include ip/lirem_network.sp
.include benches/strap.sp
.param bias_v=0.85
.param fc=900e6
.param peak=0.8

* two-tone envelope of the given peak (V of EMF) for tones 5 MHz apart: mean 2 / pi of the peak,
* from zero to the peak in 100 ns
.param mean={peak * 2 / 3.141592654}
.param settle=150n hold=30n
.param ramp={settle + hold} zero={ramp + 100n * mean / peak} top={zero + 125n}
.csparam settle={settle}
.csparam top={top}

* supplies and controls: enabled, linear mode
vvdrv vdrv_src 0 {vdd}
rvdrv vdrv_src vdrv 0.1
vvpa vpa 0 {vpa}
ven en 0 {vdd}
vmode mode 0 {vdd}

* fc from 50 ohm: the mean drive from 7 ns, down to zero and up to 1.25 times the peak
venvelope envelope 0 pwl(0 0 2n 0 7n {mean} {ramp} {mean} {zero} 0 {top} {1.25 * peak})
brf rf_emf 0 v = v(envelope) * sin(2 * 3.141592654 * {fc} * time)
rsource rf_emf rfin 50

* chain, its drain through the strap and the network to 50 ohm
xpre vdrv 0 en mode rfin pre lirem_predrv
xdrv vdrv 0 en mode pre drv loop1 loop1 loop2 loop2 lirem_drv
xchain 0 drv vg 0 0 chain_drain lirem_switch
rstrap chain_drain drain {rstrap} tc1={tcstrap}
xnetwork vpa drain rfout 0 lirem_network
rload rfout 0 50

* VG at the linear bias through 1 kohm with the mirror's 20 pF bypass, which together give the
* gate the mirror's recovery after a drive step (probe at tt). The switch shorts the 1 kohm
* while the mean drive settles, so that the gate settles in about 22 ns instead of 120 ns.
vbias bias 0 {bias_v}
rbias bias vg 1k
cbypass vg 0 20p
vfast fast 0 pwl(0 1 {settle} 1 {settle + 1n} 0)
sfast bias vg fast 0 settling
.model settling sw vt=0.5 vh=0.1 ron=1 roff=1e12

.save v(rf_emf) v(xchain.gate)

.control
set num_threads=1
option method=gear maxord=2 reltol=1e-3
let dt = 10e-12
tran $&dt $&const.top

* write from the release to the end on a uniform grid
linearize v(rf_emf) v(xchain.gate)
set uniform = $curplot
let first = floor((const.settle + 1e-9) / dt)
let last = length(time) - 1
let cut_time = time[$&first,$&last]
let cut_emf = rf_emf[$&first,$&last]
let cut_gate = v(xchain.gate)[$&first,$&last]
setplot new
let time = {$uniform}.cut_time
setscale time
let emf = {$uniform}.cut_emf
let gate = {$uniform}.cut_gate
wrdata model_chain.txt emf gate
.endc

.end
