* Lirem linear-mode two-tone run

.include ip/lirem_pa.sp
.include ip/lirem_network.sp
.include benches/strap.sp
.csparam f_low={f_low}
.csparam f_high={f_high}
.csparam settle=600e-9
.csparam window=400e-9

* supplies
vvpa vpa_src 0 {vpa}
rvpa vpa_src vpa 0.05
vvdrv vdrv_src 0 {vdd}
rvdrv vdrv_src vdrv 0.1
vvbias vbias_src 0 {vdd}
rvbias vbias_src vbias 1

* two tones of tone_v (V of EMF) each from 50 ohm, 20 ns amplitude ramp from 20 ns
venvelope envelope 0 pwl(0 0 20n 0 40n 1)
brf rf_emf 0 v = {tone_v} * v(envelope) * (sin(2 * 3.141592654 * {f_low} * time) + sin(2 * 3.141592654 * {f_high} * time))
rsource rf_emf rfin 50

* controls: enabled, linear mode
ven en 0 {vdd}
vmode mode 0 {vdd}

xpa rfin en mode switch_drain vdrv vbias 0 lirem_pa
* drawn switch's drain and source strap resistance, in series with its drain
rstrap switch_drain drain {rstrap} tc1={tcstrap}
xnetwork vpa drain rfout 0 lirem_network
rload rfout 0 50

.save v(rfout)

.control
set num_threads=1
option method=gear maxord=2 reltol=1e-3
let dt = 10e-12
let stop = const.settle + const.window
tran $&dt $&stop

* write the window after the settling on a uniform grid, with the tones' frequencies
linearize v(rfout)
set uniform = $curplot
let last = length(time) - 1
let first = last - floor(const.window / dt + 0.5)
let cut_time = time[$&first,$&last]
let cut_rfout = rfout[$&first,$&last]
setplot new
let time = {$uniform}.cut_time
setscale time
let low = time * 0 + const.f_low
let high = time * 0 + const.f_high
let rfout = {$uniform}.cut_rfout
wrdata twotone_window.txt low high rfout
.endc

.end
