* Lirem driver edges

.include ip/lirem_predrv.sp
.include ip/lirem_switch.sp
.include ip/lirem_network.sp
.csparam rail={vdd}

* driver rail through its source resistance
vvdrv vdrv_src 0 {vdd}
rvdrv vdrv_src vdrv 0.1

* 0 dBm available from 50 ohm at 900 MHz
vrf rf_emf 0 sin(0 0.63246 900e6)
rsource rf_emf rfin 50

* controls: enabled, switched mode
ven en 0 {vdd}
vmode mode 0 0

* drive chain with the loop ports joined as in the macro
xpredrv vdrv 0 en mode rfin pre lirem_predrv
xdrv vdrv 0 en mode pre drv loop1 loop1 loop2 loop2 lirem_drv

* switch with its gate held at mid-rail, on the application network into 50 ohm
* The network loads the drain as in the macro, so that the drain swing couples into the gate
* through Cgd as it does there; the first cut fed the drain through the DC inductance alone.
xswitch 0 drv vg 0 0 drain lirem_switch
vgate gate_src 0 {vdd/2}
rgate gate_src vg 1k
vvpa vpa 0 {vpa}
xnetwork vpa drain rfout 0 lirem_network
rload rfout 0 50

.save v(drv) v(pre)

.control
set num_threads=1
option method=gear maxord=2 reltol=1e-3
* The coupling capacitors settle over some 250 ns at slow_hot, so the edges are timed after 285 ns.
* A 10 ps step limit moves the edge times by about 1 ps against 2 ps and runs four times faster.
tran 2p 300n 270n 10p

* thresholds on the rail
let low = 0.2 * const.rail
let high = 0.8 * const.rail
let middle = 0.5 * const.rail
let cycles = 8
let start = 285e-9

* time every edge of the last cycles, each from the end of the one before
let rise_sum = 0
let fall_sum = 0
let duty_sum = 0
let count = 0
let mark = start
while count < cycles
  unlet rise_low rise_high rise_middle fall_high fall_low fall_middle next_middle
  meas tran rise_low when v(drv)=$&low rise=1 td=$&mark
  meas tran rise_middle when v(drv)=$&middle rise=1 td=$&rise_low
  meas tran rise_high when v(drv)=$&high rise=1 td=$&rise_low
  meas tran fall_high when v(drv)=$&high fall=1 td=$&rise_high
  meas tran fall_middle when v(drv)=$&middle fall=1 td=$&fall_high
  meas tran fall_low when v(drv)=$&low fall=1 td=$&fall_high
  meas tran next_middle when v(drv)=$&middle rise=1 td=$&fall_low
  let rise_sum = rise_sum + rise_high - rise_low
  let fall_sum = fall_sum + fall_low - fall_high
  let duty_sum = duty_sum + (fall_middle - rise_middle) / (next_middle - rise_middle)
  let mark = fall_low
  let count = count + 1
end

* mean edge times and duty
let drv_rise_ps = 1e12 * rise_sum / cycles
let drv_fall_ps = 1e12 * fall_sum / cycles
let drv_duty_pct = 100 * duty_sum / cycles
print drv_rise_ps drv_fall_ps drv_duty_pct
.endc

.end
