* Lirem switch figures for the model

.include ip/lirem_switch.sp
.param bias_v=0.85
.param unit_w=30 unit_l=30

* on-conductance at 50 mV and transfer at VPA: gate through VG, DRV held low
vdrv_low drv_low 0 0
vgate_on gate_on 0 0
vdrain_on drain_on 0 0.05
xon 0 drv_low gate_on 0 0 drain_on lirem_switch
vgate_pa gate_pa 0 0
vdrain_pa drain_pa 0 {vpa}
xtransfer 0 drv_low gate_pa 0 0 drain_pa lirem_switch

* output conductance at the linear bias
vgate_out gate_out 0 {bias_v}
vdrain_out drain_out 0 {vpa}
xoutput 0 drv_low gate_out 0 0 drain_out lirem_switch

* drain charge, gate held at VSS: an 8 V ramp over 80 ns
vramp drain_ramp 0 pwl(0 0 80n 8)
xcharge 0 drv_low 0 0 0 drain_ramp lirem_switch

* gate charge with the drain at VSS, as at a Class-E switching instant: DRV and VG ramp together,
* and the charge is read against the gate node itself, which lags the ramp through R_g
vgate_ramp gate_ramp 0 pwl(0 0 80n 2)
xgate 0 gate_ramp gate_ramp 0 0 0 lirem_switch

* one MIM unit of the shunt and Cc
vunit_ramp unit_ramp 0 pwl(0 0 80n 2)
xunit unit_ramp 0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}

.control
set num_threads=1

* conductance and transfer sweeps
dc vgate_on 0 1.8 0.01
let id_on = -i(vdrain_on)
wrdata model_on.txt id_on
dc vgate_pa 0 1.8 0.01
let id_pa = -i(vdrain_pa)
wrdata model_transfer.txt id_pa
dc vdrain_out 0.5 2.5 0.01
let id_out = -i(vdrain_out)
wrdata model_output.txt id_out

* drain charge: the ramp source's current
tran 20p 80n
let charge_i = -i(vramp)
wrdata model_charge.txt v(drain_ramp) charge_i
let gate_i = -i(vgate_ramp)
let unit_i = -i(vunit_ramp)
wrdata model_gate.txt v(xgate.gate) gate_i v(unit_ramp) unit_i
.endc

.end
