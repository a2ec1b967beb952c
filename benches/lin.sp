* Lirem linear-mode gain and compression bench

.include ip/lirem_pa.sp
.include ip/lirem_network.sp
.include benches/strap.sp
.param ramp_start=800n ramp_stop=1100n
.csparam fc=900e6
.csparam ramp_start={ramp_start}
.csparam ramp_stop={ramp_stop}

* supplies
vvpa vpa_src 0 {vpa}
rvpa vpa_src vpa 0.05
vvdrv vdrv_src 0 {vdd}
rvdrv vdrv_src vdrv 0.1
vvbias vbias_src 0 {vdd}
rvbias vbias_src vbias 1

* -20 dBm available from 50 ohm at 900 MHz, 20 ns amplitude ramp from 20 ns
venvelope envelope 0 pwl(0 0 20n 0 40n 1)

* ramp the available power linear in dB from -20 dBm to +10 dBm
* The ramp cannot start earlier: at slow_cold the gain at 750 ns is still 0.03 dB short of 800 ns.
* 10 dB per 100 ns gives the same op1db as 5 dB per 100 ns within 0.02 dB at tt.
vlevel level 0 pwl(0 -20 {ramp_start} -20 {ramp_stop} 10)
bamplitude amplitude 0 v = 0.063246 * v(envelope) * pow(10, (v(level) + 20) / 20)

brf rf_emf 0 v = v(amplitude) * sin(2 * 3.141592654 * 900e6 * time)
rsource rf_emf rfin 50

* controls: enabled, linear mode
ven en 0 {vdd}
vmode mode 0 {vdd}

xpa rfin en mode switch_drain vdrv vbias 0 lirem_pa
* drawn switch's drain and source strap resistance, in series with its drain
rstrap switch_drain drain {rstrap} tc1={tcstrap}
xnetwork vpa drain rfout 0 lirem_network
rload rfout 0 50

.save v(rfout) v(amplitude)

.control
set num_threads=1
option method=gear maxord=2 reltol=1e-3
* 10 ps steps: against 5 ps, 0.013 dB of gain and 0.001 dB of settling error at tt
let dt = 10e-12
let stop = const.ramp_stop
tran $&dt $&stop

* resample on a uniform grid
linearize v(rfout) v(amplitude)
set uniform = $curplot
let ramp_index = floor(const.ramp_start / dt + 0.5)

* write the last twenty cycles at -20 dBm
let last = ramp_index
let first = last - floor(20 / (const.fc * dt)) - 2
let cut_time = time[$&first,$&last]
let cut_rfout = rfout[$&first,$&last]
setplot new
let time = {$uniform}.cut_time
setscale time
let fcol = time * 0 + const.fc
let rfout = {$uniform}.cut_rfout
wrdata lin_steady.txt fcol rfout

* write the ramp
setplot $uniform
let first = ramp_index
let last = length(time) - 1
let cut_time = time[$&first,$&last]
let cut_rfout = rfout[$&first,$&last]
let cut_envelope = amplitude[$&first,$&last]
setplot new
let time = {$uniform}.cut_time
setscale time
let envelope = {$uniform}.cut_envelope
let rfout = {$uniform}.cut_rfout
wrdata lin_ramp.txt envelope rfout
.endc

.end
