* Lirem stop-and-restart probe

.include ip/lirem_pa.sp
.include ip/lirem_network.sp
.include benches/strap.sp
.param cycle={1/fc} edge=50p burst=80n gap=50n

* supplies
vvpa vpa_src 0 {vpa}
rvpa vpa_src vpa 0.05
vvdrv vdrv_src 0 {vdd}
rvdrv vdrv_src vdrv 0.1
vvbias vbias_src 0 {vdd}
rvbias vbias_src vbias 1

* RF envelope
* 20 ns ramp at 20 ns, abrupt stop at 150 ns, then eight abrupt bursts of 80 ns, each starting
* 50 ns after the last stopped and k/8 of a cycle later, so that both the restart and the stop
* walk over the whole RF phase
venvelope envelope 0 pwl(
+ 0 0 20n 0 40n 1 150n 1 {150n+edge} 0
+ {200n+0*(burst+gap)+0*cycle/8} 0 {200n+0*(burst+gap)+0*cycle/8+edge} 1 {200n+0*(burst+gap)+0*cycle/8+burst} 1 {200n+0*(burst+gap)+0*cycle/8+burst+edge} 0
+ {200n+1*(burst+gap)+1*cycle/8} 0 {200n+1*(burst+gap)+1*cycle/8+edge} 1 {200n+1*(burst+gap)+1*cycle/8+burst} 1 {200n+1*(burst+gap)+1*cycle/8+burst+edge} 0
+ {200n+2*(burst+gap)+2*cycle/8} 0 {200n+2*(burst+gap)+2*cycle/8+edge} 1 {200n+2*(burst+gap)+2*cycle/8+burst} 1 {200n+2*(burst+gap)+2*cycle/8+burst+edge} 0
+ {200n+3*(burst+gap)+3*cycle/8} 0 {200n+3*(burst+gap)+3*cycle/8+edge} 1 {200n+3*(burst+gap)+3*cycle/8+burst} 1 {200n+3*(burst+gap)+3*cycle/8+burst+edge} 0
+ {200n+4*(burst+gap)+4*cycle/8} 0 {200n+4*(burst+gap)+4*cycle/8+edge} 1 {200n+4*(burst+gap)+4*cycle/8+burst} 1 {200n+4*(burst+gap)+4*cycle/8+burst+edge} 0
+ {200n+5*(burst+gap)+5*cycle/8} 0 {200n+5*(burst+gap)+5*cycle/8+edge} 1 {200n+5*(burst+gap)+5*cycle/8+burst} 1 {200n+5*(burst+gap)+5*cycle/8+burst+edge} 0
+ {200n+6*(burst+gap)+6*cycle/8} 0 {200n+6*(burst+gap)+6*cycle/8+edge} 1 {200n+6*(burst+gap)+6*cycle/8+burst} 1 {200n+6*(burst+gap)+6*cycle/8+burst+edge} 0
+ {200n+7*(burst+gap)+7*cycle/8} 0 {200n+7*(burst+gap)+7*cycle/8+edge} 1 {200n+7*(burst+gap)+7*cycle/8+burst} 1 {200n+7*(burst+gap)+7*cycle/8+burst+edge} 0
+ )
brf rf_emf 0 v = 0.63246 * v(envelope) * sin(2 * 3.141592654 * {fc} * time)
rsource rf_emf rfin 50

* controls: enabled throughout, switched mode
ven en 0 {vdd}
vmode mode 0 0

xpa rfin en mode switch_drain vdrv vbias 0 lirem_pa
* drawn switch's drain and source strap resistance, in series with its drain
rstrap switch_drain drain {rstrap} tc1={tcstrap}
xnetwork vpa drain rfout 0 lirem_network
rload rfout 0 50

.save v(drain)

.control
set num_threads=1
option method=gear maxord=2 reltol=1e-3
tran 5p 1250n

* peak over the whole run, and over the first burst alone for the steady level
let vds_peak_v = vecmax(v(drain))
print vds_peak_v
meas tran steady_peak_v max v(drain) from=100n to=150n
.endc

.end
