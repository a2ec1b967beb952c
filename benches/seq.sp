* Lirem burst sequence bench

.include ip/lirem_pa.sp
.include ip/lirem_network.sp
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
* abrupt restart at 800 ns and stop at 950 ns, then eight abrupt bursts from 1300 ns, burst k stopping k/8 of a
* cycle later than burst 0, so the stop walks over the whole RF phase.
venvelope envelope 0 pwl(
+ 0 0 20n 0 40n 1 550n 1 750n 0 800n 0 {800n+edge} 1 950n 1 {950n+edge} 0
+ {1300n+0*burst} 0 {1300n+0*burst+edge} 1 {1300n+0*burst+(104+0/8)*cycle} 1 {1300n+0*burst+(104+0/8)*cycle+edge} 0
+ {1300n+1*burst} 0 {1300n+1*burst+edge} 1 {1300n+1*burst+(104+1/8)*cycle} 1 {1300n+1*burst+(104+1/8)*cycle+edge} 0
+ {1300n+2*burst} 0 {1300n+2*burst+edge} 1 {1300n+2*burst+(104+2/8)*cycle} 1 {1300n+2*burst+(104+2/8)*cycle+edge} 0
+ {1300n+3*burst} 0 {1300n+3*burst+edge} 1 {1300n+3*burst+(104+3/8)*cycle} 1 {1300n+3*burst+(104+3/8)*cycle+edge} 0
+ {1300n+4*burst} 0 {1300n+4*burst+edge} 1 {1300n+4*burst+(104+4/8)*cycle} 1 {1300n+4*burst+(104+4/8)*cycle+edge} 0
+ {1300n+5*burst} 0 {1300n+5*burst+edge} 1 {1300n+5*burst+(104+5/8)*cycle} 1 {1300n+5*burst+(104+5/8)*cycle+edge} 0
+ {1300n+6*burst} 0 {1300n+6*burst+edge} 1 {1300n+6*burst+(104+6/8)*cycle} 1 {1300n+6*burst+(104+6/8)*cycle+edge} 0
+ {1300n+7*burst} 0 {1300n+7*burst+edge} 1 {1300n+7*burst+(104+7/8)*cycle} 1 {1300n+7*burst+(104+7/8)*cycle+edge} 0
+ )
brf rf_emf 0 v = 0.63246 * v(envelope) * sin(2 * 3.141592654 * fseq * time)
rsource rf_emf rfin 50

* EN: falls at 1000 ns, rises in linear mode at 1100 ns and falls early at 1140 ns,
* rises again in switched mode at 1250 ns. MODE: linear at 300 to 400 ns with RF present,
* and at 1050 to 1200 ns while EN is low.
ven en 0 pwl(0 {vdd} 1000n {vdd} 1000.1n 0 1100n 0 1100.1n {vdd} 1140n {vdd} 1140.1n 0
+ 1250n 0 1250.1n {vdd})
vmode mode 0 pwl(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0 1050n 0 1050.1n {vdd} 1200n {vdd} 1200.1n 0)

xpa rfin en mode drain vdrv vbias 0 lirem_pa
xnetwork vpa drain rfout 0 lirem_network
rload rfout 0 50

.save v(drain) v(xpa.xswitch.gate)

.control
set num_threads=1
option method=gear maxord=2 reltol=1e-3
tran 2p 2700n

* peaks over the whole run
let vds_peak_v = vecmax(v(drain))
let vgd_peak_v = vecmax(v(drain) - v(xpa.xswitch.gate))
print vds_peak_v
print vgd_peak_v
.endc

.end
