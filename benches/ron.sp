* Lirem load-to-on-resistance bench

.include ip/lirem_pa.sp
.include ip/lirem_network.sp
.include ip/lirem_switch.sp
.include benches/strap.sp

* supplies
vvpa vpa_src 0 {vpa}
rvpa vpa_src vpa 0.05
vvdrv vdrv_src 0 {vdd}
rvdrv vdrv_src vdrv 0.1
vvbias vbias_src 0 {vdd}
rvbias vbias_src vbias 1

* switched mode at 870 MHz, 0 dBm from 50 ohm
venvelope envelope 0 pwl(0 0 20n 0 40n 1)
brf rf_emf 0 v = 0.63246 * v(envelope) * sin(2 * 3.141592654 * 870e6 * time)
rsource rf_emf rfin 50
ven en 0 {vdd}
vmode mode 0 0
xpa rfin en mode switch_drain vdrv vbias 0 lirem_pa
* drawn switch's drain and source strap resistance, in series with its drain
rstrap switch_drain drain {rstrap} tc1={tcstrap}
xnetwork vpa drain rfout 0 lirem_network
rload rfout 0 50

* series branch alone: the feed end floats, so Ldc carries no AC current
xseries feed_open series_in series_out 0 lirem_network
vseries series_in 0 dc 0 ac 1
rseries_load series_out 0 50

* a second switch stage at 50 mV, its gate held through R_g by vgate_on
xron 0 0 gate_on 0 0 ron_switch_drain lirem_switch
rronstrap ron_switch_drain ron_drain {rstrap} tc1={tcstrap}
vgate_on gate_on 0 0
vron ron_drain 0 0.05

.save v(xpa.drv) v(xpa.xswitch.gate) i(vron) i(vseries)

.control
set num_threads=1
option method=gear maxord=2 reltol=1e-3

* find the gate high level: mean gate voltage while DRV is high, last ten cycles
* 10 ps steps: against 5 ps, the gate level within 1.3 mV and the ratio within 0.03 at slow_hot
* and tt, in 35% less time
let dt = 10e-12
tran $&dt 400n 0
linearize v(xpa.drv) v(xpa.xswitch.gate)
let last = length(time) - 1
let first = last - floor(10 / (870e6 * dt))
let drv_window = v(xpa.drv)[$&first,$&last]
let gate_window = v(xpa.xswitch.gate)[$&first,$&last]
let drv_high = drv_window gt (vecmax(drv_window) + vecmin(drv_window)) / 2
let gate_high_v = mean(gate_window * drv_high) / mean(drv_high)
print gate_high_v

* measure R_on at that gate level
alter vgate_on dc = $&gate_high_v
op
let ron_ohm = -0.05 / i(vron)
print ron_ohm
set ron_value = $&ron_ohm

* series branch resistance at both band edges
* The L-match's real part falls with frequency, so the lower of the two sets the ratio.
ac lin 1 868e6 868e6
let rload_868_ohm = real(-1 / i(vseries))
print rload_868_ohm
set r868 = $&rload_868_ohm
ac lin 1 915e6 915e6
let rload_915_ohm = real(-1 / i(vseries))
print rload_915_ohm
let rload_low = (rload_915_ohm + $r868 - abs(rload_915_ohm - $r868)) / 2
let ratio = rload_low / $ron_value
print ratio
.endc

.end
