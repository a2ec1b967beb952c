* Lirem switch and linear-chain figures for the model

.include ip/lirem_predrv.sp
.include ip/lirem_drv.sp
.include ip/lirem_switch.sp
.include ip/lirem_network.sp
.include benches/strap.sp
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

* linear chain in linear mode, VG held at the linear bias through 1 kohm in place of the bias
* blocks, because an AC operating point can leave a beta multiplier off
vvdrv vdrv_src 0 {vdd}
rvdrv vdrv_src vdrv 0.1
vvpa vpa 0 {vpa}
vrf rf_emf 0 dc 0 ac 1
rsource rf_emf rfin 50
ven en 0 {vdd}
vmode mode 0 {vdd}
xpre vdrv 0 en mode rfin pre lirem_predrv
xdrv vdrv 0 en mode pre drv loop1 loop1 loop2 loop2 lirem_drv
xchain 0 drv vg_chain 0 0 chain_drain lirem_switch
vbias bias 0 {bias_v}
rbias bias vg_chain 1k
rstrap chain_drain drain {rstrap} tc1={tcstrap}
xnetwork vpa drain rfout 0 lirem_network
rload rfout 0 50

.control
set num_threads=1

* keep the linear chain unpowered until its own analysis. Powered, it made every DC point need
* source stepping at fast_cold (9.5 s against 0.5 s for 19 points).
let vdrv_on = @vvdrv[dc]
let en_on = @ven[dc]
let mode_on = @vmode[dc]
alter vvdrv dc = 0
alter ven dc = 0
alter vmode dc = 0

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

* linear chain gain to the switch gate, from the 0.5 V available at RFIN
alter vvdrv dc = $&vdrv_on
alter ven dc = $&en_on
alter vmode dc = $&mode_on
op
ac lin 1 900meg 900meg
let gain = mag(v(xchain.gate)) / 0.5
echo "chain_gain_vv = $&gain"
.endc

.end
