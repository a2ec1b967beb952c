* Lirem burst sequence bench

.include ip/lirem_pa.sp
.include ip/lirem_network.sp
.include benches/strap.sp
.param fseq=868e6 cycle={1/fseq} edge=50p burst=170n

* supplies
vvpa vpa_src 0 {vpa}
rvpa vpa_src vpa 0.05
vvdrv vdrv_src 0 {vdd}
rvdrv vdrv_src vdrv 0.1
vvbias vbias_src 0 {vdd}
rvbias vbias_src vbias 1

* RF envelope
* 20 ns ramp up at 20 ns, steady, mode change at 300 to 400 ns, 200 ns ramp-down from 550 ns,
* abrupt restart at 800 ns and stop at 950 ns, then eight abrupt bursts from 1000 ns, burst k stopping
* k/8 of a cycle later than burst 0, so the stop walks over the whole RF phase. EN has been high
* since the start, so the drive is released throughout.
venvelope envelope 0 pwl(
+ 0 0 20n 0 40n 1 550n 1 750n 0 800n 0 {800n+edge} 1 950n 1 {950n+edge} 0
+ {1000n+0*burst} 0 {1000n+0*burst+edge} 1 {1000n+0*burst+(104+0/8)*cycle} 1 {1000n+0*burst+(104+0/8)*cycle+edge} 0
+ {1000n+1*burst} 0 {1000n+1*burst+edge} 1 {1000n+1*burst+(104+1/8)*cycle} 1 {1000n+1*burst+(104+1/8)*cycle+edge} 0
+ {1000n+2*burst} 0 {1000n+2*burst+edge} 1 {1000n+2*burst+(104+2/8)*cycle} 1 {1000n+2*burst+(104+2/8)*cycle+edge} 0
+ {1000n+3*burst} 0 {1000n+3*burst+edge} 1 {1000n+3*burst+(104+3/8)*cycle} 1 {1000n+3*burst+(104+3/8)*cycle+edge} 0
+ {1000n+4*burst} 0 {1000n+4*burst+edge} 1 {1000n+4*burst+(104+4/8)*cycle} 1 {1000n+4*burst+(104+4/8)*cycle+edge} 0
+ {1000n+5*burst} 0 {1000n+5*burst+edge} 1 {1000n+5*burst+(104+5/8)*cycle} 1 {1000n+5*burst+(104+5/8)*cycle+edge} 0
+ {1000n+6*burst} 0 {1000n+6*burst+edge} 1 {1000n+6*burst+(104+6/8)*cycle} 1 {1000n+6*burst+(104+6/8)*cycle+edge} 0
+ {1000n+7*burst} 0 {1000n+7*burst+edge} 1 {1000n+7*burst+(104+7/8)*cycle} 1 {1000n+7*burst+(104+7/8)*cycle+edge} 0
+ )
brf rf_emf 0 v = 0.63246 * v(envelope) * sin(2 * 3.141592654 * fseq * time)
rsource rf_emf rfin 50

* EN: falls at 2400 ns, rises in linear mode at 2500 ns and falls early at 2540 ns,
* rises again in switched mode at 2650 ns. MODE: linear at 300 to 400 ns with RF present,
* and at 2450 to 2600 ns while EN is low.
ven en 0 pwl(0 {vdd} 2400n {vdd} 2400.1n 0 2500n 0 2500.1n {vdd} 2540n {vdd} 2540.1n 0
+ 2650n 0 2650.1n {vdd})
vmode mode 0 pwl(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0 2450n 0 2450.1n {vdd} 2600n {vdd} 2600.1n 0)

xpa rfin en mode switch_drain vdrv vbias 0 lirem_pa
* drawn switch's drain and source strap resistance, in series with its drain
rstrap switch_drain drain {rstrap} tc1={tcstrap}
xnetwork vpa drain rfout 0 lirem_network
rload rfout 0 50

.save v(drain) v(xpa.xswitch.gate)

.control
set num_threads=1
option method=gear maxord=2 reltol=1e-3
* 10 ps steps: every segment's peak within 6 mV of 5 ps at tt, in 47% less time
tran 10p 2750n

* peaks over the whole run
let vds_peak_v = vecmax(v(drain))
let vgd_peak_v = vecmax(v(drain) - v(xpa.xswitch.gate))
print vds_peak_v
print vgd_peak_v

* locate the peak by segment of the sequence
meas tran peak_start_v max v(drain) from=0 to=290n
meas tran peak_mode_v max v(drain) from=290n to=540n
meas tran peak_rampdown_v max v(drain) from=540n to=790n
meas tran peak_restart_v max v(drain) from=790n to=990n
meas tran peak_stop0_v max v(drain) from=990n to=1170n
meas tran peak_stop1_v max v(drain) from=1170n to=1340n
meas tran peak_stop2_v max v(drain) from=1340n to=1510n
meas tran peak_stop3_v max v(drain) from=1510n to=1680n
meas tran peak_stop4_v max v(drain) from=1680n to=1850n
meas tran peak_stop5_v max v(drain) from=1850n to=2020n
meas tran peak_stop6_v max v(drain) from=2020n to=2190n
meas tran peak_stop7_v max v(drain) from=2190n to=2390n
meas tran peak_en_v max v(drain) from=2390n to=2750n
.endc

.end
