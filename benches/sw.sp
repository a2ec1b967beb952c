* Lirem switched-mode bench

.include ip/lirem_pa.sp
.include ip/lirem_network.sp
.include benches/strap.sp
.csparam fc={fc}

* supplies through their source resistance
vvpa vpa_src 0 {vpa}
rvpa vpa_src vpa 0.05
vvdrv vdrv_src 0 {vdd}
rvdrv vdrv_src vdrv 0.1
vvbias vbias_src 0 {vdd}
rvbias vbias_src vbias 1

* 0 dBm available from 50 ohm, 20 ns amplitude ramp from 50 ns
venvelope envelope 0 pwl(0 0 50n 0 70n 1)
brf rf_emf 0 v = 0.63246 * v(envelope) * sin(2 * 3.141592654 * {fc} * time)
rsource rf_emf rfin 50

* controls: enabled, switched mode
ven en 0 {vdd}
vmode mode 0 0

xpa rfin en mode switch_drain vdrv vbias 0 lirem_pa
* drawn switch's drain and source strap resistance, in series with its drain
rstrap switch_drain drain {rstrap} tc1={tcstrap}
xnetwork vpa drain rfout 0 lirem_network
rload rfout 0 50

.save v(drain) v(rfout) v(xpa.xswitch.gate) v(xpa.vrep) v(vpa_src) v(vdrv_src) v(vbias_src) i(vvpa) i(vvdrv) i(vvbias)

.control
set num_threads=1
option method=gear maxord=2 reltol=1e-3
* 600 ns: with the network's loaded Q of 0.5 an 800 ns run moves Pout by 0.01 dB or less and
* PAE by 0.03 points or less (slow_hot, tt and fast_cold at 915 MHz).
* 10 ps steps: against 5 ps, 0.006 dB, 0.02 points of PAE and 3 mV of peak at slow_hot 915 MHz,
* in 38% less time. 20 ps moved PAE by 0.19 points.
let dt = 10e-12
tran $&dt 600n

* drain peak over the whole run
let vds_peak_v = vecmax(v(drain))
print vds_peak_v

* resample on a uniform grid
linearize v(rfout) v(drain) v(xpa.xswitch.gate) v(xpa.vrep) v(vpa_src) v(vdrv_src) v(vbias_src) vvpa#branch vvdrv#branch vvbias#branch
set uniform = $curplot

* write the idle stretch before the RF, 10 to 45 ns
let first = floor(10e-9 / dt)
let last = floor(45e-9 / dt)
let cut_time = time[$&first,$&last]
let cut_rfout = rfout[$&first,$&last]
let cut_vpa_v = vpa_src[$&first,$&last]
let cut_vpa_i = vvpa#branch[$&first,$&last]
let cut_vdrv_v = vdrv_src[$&first,$&last]
let cut_vdrv_i = vvdrv#branch[$&first,$&last]
let cut_vbias_v = vbias_src[$&first,$&last]
let cut_vbias_i = vvbias#branch[$&first,$&last]
setplot new
let time = {$uniform}.cut_time
setscale time
let fcol = time * 0 + const.fc
let rfout = {$uniform}.cut_rfout
let vpa_v = {$uniform}.cut_vpa_v
let vpa_i = {$uniform}.cut_vpa_i
let vdrv_v = {$uniform}.cut_vdrv_v
let vdrv_i = {$uniform}.cut_vdrv_i
let vbias_v = {$uniform}.cut_vbias_v
let vbias_i = {$uniform}.cut_vbias_i
wrdata sw_idle.txt fcol rfout vpa_v vpa_i vdrv_v vdrv_i vbias_v vbias_i

* write the last twenty cycles
setplot $uniform
let last = length(time) - 1
let first = last - floor(20 / (const.fc * dt)) - 2
let cut_time = time[$&first,$&last]
let cut_rfout = rfout[$&first,$&last]
let cut_vpa_v = vpa_src[$&first,$&last]
let cut_vpa_i = vvpa#branch[$&first,$&last]
let cut_vdrv_v = vdrv_src[$&first,$&last]
let cut_vdrv_i = vvdrv#branch[$&first,$&last]
let cut_vbias_v = vbias_src[$&first,$&last]
let cut_vbias_i = vvbias#branch[$&first,$&last]
let cut_drain = v(drain)[$&first,$&last]
let cut_gate = v(xpa.xswitch.gate)[$&first,$&last]
let cut_vrep = v(xpa.vrep)[$&first,$&last]
setplot new
let time = {$uniform}.cut_time
setscale time
let fcol = time * 0 + const.fc
let rfout = {$uniform}.cut_rfout
let vpa_v = {$uniform}.cut_vpa_v
let vpa_i = {$uniform}.cut_vpa_i
let vdrv_v = {$uniform}.cut_vdrv_v
let vdrv_i = {$uniform}.cut_vdrv_i
let vbias_v = {$uniform}.cut_vbias_v
let vbias_i = {$uniform}.cut_vbias_i
let drain = {$uniform}.cut_drain
let gate = {$uniform}.cut_gate
let vrep = {$uniform}.cut_vrep
wrdata sw_steady.txt fcol rfout vpa_v vpa_i vdrv_v vdrv_i vbias_v vbias_i drain gate vrep
.endc

.end
