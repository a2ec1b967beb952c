* Lirem driver loop stability

.include ip/lirem_predrv.sp
.include ip/lirem_drv.sp
.include ip/lirem_switch.sp
.include ip/lirem_network.sp

* break the loop of the first predriver stage
vsupply_pre1 supply_pre1 0 {vdd}
rsupply_pre1 supply_pre1 vdrv_pre1 0.2
ven_pre1 en_pre1 0 {vdd}
vmode_pre1 mode_pre1 0 {vdd}
vsource_pre1 source_pre1 0 dc 0
rsource_pre1 source_pre1 rfin_pre1 50
xpre1_pre1 vdrv_pre1 0 en_pre1 rfin_pre1 gate1_pre1 mid_drive_pre1 lirem_predrv_stage1
xprefeedback1_pre1 mid_pre1 gate1_pre1 0 lirem_predrv_feedback1
xpre2_pre1 vdrv_pre1 0 en_pre1 mid_pre1 gate2_pre1 pre_pre1 lirem_predrv_stage2
xprefeedback2_pre1 pre_pre1 gate2_pre1 0 lirem_predrv_feedback2
xdecode_pre1 vdrv_pre1 0 mode_pre1 lin_pre1 sw_pre1 lirem_drv_decode
xdrv1_pre1 vdrv_pre1 0 lin_pre1 sw_pre1 pre_pre1 gate3_pre1 middle_pre1 lirem_drv_stage1
xdrvfeedback1_pre1 vdrv_pre1 0 lin_pre1 sw_pre1 middle_pre1 gate3_pre1 lirem_drv_feedback1
xdrv2_pre1 vdrv_pre1 0 lin_pre1 sw_pre1 middle_pre1 gate4_pre1 drv_pre1 gate3_pre1 lirem_drv_stage2
xdrvfeedback2_pre1 vdrv_pre1 0 lin_pre1 sw_pre1 drv_pre1 gate4_pre1 lirem_drv_feedback2
xswitch_pre1 0 drv_pre1 vg_pre1 0 0 drain_pre1 lirem_switch
vbias_pre1 bias_pre1 0 0.85
rbias_pre1 bias_pre1 vg_pre1 1k
vpa_pre1 vpa_pre1 0 {vpa}
xnetwork_pre1 vpa_pre1 drain_pre1 rfout_pre1 0 lirem_network
rload_pre1 rfout_pre1 0 50
vprobe_pre1 mid_pre1 mid_drive_pre1 dc 0 ac 1
iprobe_pre1 0 mid_drive_pre1 dc 0 ac 0

* break the loop of the second predriver stage
vsupply_pre2 supply_pre2 0 {vdd}
rsupply_pre2 supply_pre2 vdrv_pre2 0.2
ven_pre2 en_pre2 0 {vdd}
vmode_pre2 mode_pre2 0 {vdd}
vsource_pre2 source_pre2 0 dc 0
rsource_pre2 source_pre2 rfin_pre2 50
xpre1_pre2 vdrv_pre2 0 en_pre2 rfin_pre2 gate1_pre2 mid_pre2 lirem_predrv_stage1
xprefeedback1_pre2 mid_pre2 gate1_pre2 0 lirem_predrv_feedback1
xpre2_pre2 vdrv_pre2 0 en_pre2 mid_pre2 gate2_pre2 pre_drive_pre2 lirem_predrv_stage2
xprefeedback2_pre2 pre_pre2 gate2_pre2 0 lirem_predrv_feedback2
xdecode_pre2 vdrv_pre2 0 mode_pre2 lin_pre2 sw_pre2 lirem_drv_decode
xdrv1_pre2 vdrv_pre2 0 lin_pre2 sw_pre2 pre_pre2 gate3_pre2 middle_pre2 lirem_drv_stage1
xdrvfeedback1_pre2 vdrv_pre2 0 lin_pre2 sw_pre2 middle_pre2 gate3_pre2 lirem_drv_feedback1
xdrv2_pre2 vdrv_pre2 0 lin_pre2 sw_pre2 middle_pre2 gate4_pre2 drv_pre2 gate3_pre2 lirem_drv_stage2
xdrvfeedback2_pre2 vdrv_pre2 0 lin_pre2 sw_pre2 drv_pre2 gate4_pre2 lirem_drv_feedback2
xswitch_pre2 0 drv_pre2 vg_pre2 0 0 drain_pre2 lirem_switch
vbias_pre2 bias_pre2 0 0.85
rbias_pre2 bias_pre2 vg_pre2 1k
vpa_pre2 vpa_pre2 0 {vpa}
xnetwork_pre2 vpa_pre2 drain_pre2 rfout_pre2 0 lirem_network
rload_pre2 rfout_pre2 0 50
vprobe_pre2 pre_pre2 pre_drive_pre2 dc 0 ac 1
iprobe_pre2 0 pre_drive_pre2 dc 0 ac 0

* break the loop of the first driver stage
vsupply_drv1 supply_drv1 0 {vdd}
rsupply_drv1 supply_drv1 vdrv_drv1 0.2
ven_drv1 en_drv1 0 {vdd}
vmode_drv1 mode_drv1 0 {vdd}
vsource_drv1 source_drv1 0 dc 0
rsource_drv1 source_drv1 rfin_drv1 50
xpre1_drv1 vdrv_drv1 0 en_drv1 rfin_drv1 gate1_drv1 mid_drv1 lirem_predrv_stage1
xprefeedback1_drv1 mid_drv1 gate1_drv1 0 lirem_predrv_feedback1
xpre2_drv1 vdrv_drv1 0 en_drv1 mid_drv1 gate2_drv1 pre_drv1 lirem_predrv_stage2
xprefeedback2_drv1 pre_drv1 gate2_drv1 0 lirem_predrv_feedback2
xdecode_drv1 vdrv_drv1 0 mode_drv1 lin_drv1 sw_drv1 lirem_drv_decode
xdrv1_drv1 vdrv_drv1 0 lin_drv1 sw_drv1 pre_drv1 gate3_drv1 middle_drive_drv1 lirem_drv_stage1
xdrvfeedback1_drv1 vdrv_drv1 0 lin_drv1 sw_drv1 middle_drv1 gate3_drv1 lirem_drv_feedback1
xdrv2_drv1 vdrv_drv1 0 lin_drv1 sw_drv1 middle_drv1 gate4_drv1 drv_drv1 gate3_drv1 lirem_drv_stage2
xdrvfeedback2_drv1 vdrv_drv1 0 lin_drv1 sw_drv1 drv_drv1 gate4_drv1 lirem_drv_feedback2
xswitch_drv1 0 drv_drv1 vg_drv1 0 0 drain_drv1 lirem_switch
vbias_drv1 bias_drv1 0 0.85
rbias_drv1 bias_drv1 vg_drv1 1k
vpa_drv1 vpa_drv1 0 {vpa}
xnetwork_drv1 vpa_drv1 drain_drv1 rfout_drv1 0 lirem_network
rload_drv1 rfout_drv1 0 50
vprobe_drv1 middle_drv1 middle_drive_drv1 dc 0 ac 1
iprobe_drv1 0 middle_drive_drv1 dc 0 ac 0

* break the loop of the second driver stage
vsupply_drv2 supply_drv2 0 {vdd}
rsupply_drv2 supply_drv2 vdrv_drv2 0.2
ven_drv2 en_drv2 0 {vdd}
vmode_drv2 mode_drv2 0 {vdd}
vsource_drv2 source_drv2 0 dc 0
rsource_drv2 source_drv2 rfin_drv2 50
xpre1_drv2 vdrv_drv2 0 en_drv2 rfin_drv2 gate1_drv2 mid_drv2 lirem_predrv_stage1
xprefeedback1_drv2 mid_drv2 gate1_drv2 0 lirem_predrv_feedback1
xpre2_drv2 vdrv_drv2 0 en_drv2 mid_drv2 gate2_drv2 pre_drv2 lirem_predrv_stage2
xprefeedback2_drv2 pre_drv2 gate2_drv2 0 lirem_predrv_feedback2
xdecode_drv2 vdrv_drv2 0 mode_drv2 lin_drv2 sw_drv2 lirem_drv_decode
xdrv1_drv2 vdrv_drv2 0 lin_drv2 sw_drv2 pre_drv2 gate3_drv2 middle_drv2 lirem_drv_stage1
xdrvfeedback1_drv2 vdrv_drv2 0 lin_drv2 sw_drv2 middle_drv2 gate3_drv2 lirem_drv_feedback1
xdrv2_drv2 vdrv_drv2 0 lin_drv2 sw_drv2 middle_drv2 gate4_drv2 drv_drive_drv2 gate3_drv2 lirem_drv_stage2
xdrvfeedback2_drv2 vdrv_drv2 0 lin_drv2 sw_drv2 drv_drv2 gate4_drv2 lirem_drv_feedback2
xswitch_drv2 0 drv_drv2 vg_drv2 0 0 drain_drv2 lirem_switch
vbias_drv2 bias_drv2 0 0.85
rbias_drv2 bias_drv2 vg_drv2 1k
vpa_drv2 vpa_drv2 0 {vpa}
xnetwork_drv2 vpa_drv2 drain_drv2 rfout_drv2 0 lirem_network
rload_drv2 rfout_drv2 0 50
vprobe_drv2 drv_drv2 drv_drive_drv2 dc 0 ac 1
iprobe_drv2 0 drv_drive_drv2 dc 0 ac 0

.control
set num_threads=1
save v(mid_drive_pre1) vprobe_pre1#branch v(pre_drive_pre2) vprobe_pre2#branch v(middle_drive_drv1) vprobe_drv1#branch v(drv_drive_drv2) vprobe_drv2#branch

* inject voltage, then current, at every break
ac dec 40 1meg 100g
alter vprobe_pre1 acmag=0
alter iprobe_pre1 acmag=1
alter vprobe_pre2 acmag=0
alter iprobe_pre2 acmag=1
alter vprobe_drv1 acmag=0
alter iprobe_drv1 acmag=1
alter vprobe_drv2 acmag=0
alter iprobe_drv2 acmag=1
ac dec 40 1meg 100g
let points = length(frequency)

* Tian's return ratio T = -1/(1 - 1/(2(BC - AD) - A - D)), where A and B are V(drive) and I(vprobe)
* of the voltage run and C and D those of the current run. ngspice counts I(vprobe) from the load
* side into the drive side, which flips the signs of the textbook form. Every crossing of 0 dB
* is checked, and a loop without one prints no margin, so that pm_deg fails.

* margin of the first predriver stage
let loop = -1/(1 - 1/(2*(ac1.vprobe_pre1#branch*ac2.v(mid_drive_pre1) - ac1.v(mid_drive_pre1)*ac2.vprobe_pre1#branch) - ac1.v(mid_drive_pre1) - ac2.vprobe_pre1#branch))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
let margin = 1000
let crossings = 0
let k = 1
while k < points
  let before = loop_db[k-1]
  let after = loop_db[k]
  if before*after <= 0
    let phase = loop_deg[k-1] + before/(before - after)*(loop_deg[k] - loop_deg[k-1])
    let crossings = crossings + 1
    if 180 + phase < margin
      let margin = 180 + phase
    end
  end
  let k = k + 1
end
if crossings > 0
  let pm_pre1_deg = margin
  print pm_pre1_deg
else
  echo loop pre1 has no unity-gain crossing
end

* margin of the second predriver stage
let loop = -1/(1 - 1/(2*(ac1.vprobe_pre2#branch*ac2.v(pre_drive_pre2) - ac1.v(pre_drive_pre2)*ac2.vprobe_pre2#branch) - ac1.v(pre_drive_pre2) - ac2.vprobe_pre2#branch))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
let margin = 1000
let crossings = 0
let k = 1
while k < points
  let before = loop_db[k-1]
  let after = loop_db[k]
  if before*after <= 0
    let phase = loop_deg[k-1] + before/(before - after)*(loop_deg[k] - loop_deg[k-1])
    let crossings = crossings + 1
    if 180 + phase < margin
      let margin = 180 + phase
    end
  end
  let k = k + 1
end
if crossings > 0
  let pm_pre2_deg = margin
  print pm_pre2_deg
else
  echo loop pre2 has no unity-gain crossing
end

* margin of the first driver stage
let loop = -1/(1 - 1/(2*(ac1.vprobe_drv1#branch*ac2.v(middle_drive_drv1) - ac1.v(middle_drive_drv1)*ac2.vprobe_drv1#branch) - ac1.v(middle_drive_drv1) - ac2.vprobe_drv1#branch))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
let margin = 1000
let crossings = 0
let k = 1
while k < points
  let before = loop_db[k-1]
  let after = loop_db[k]
  if before*after <= 0
    let phase = loop_deg[k-1] + before/(before - after)*(loop_deg[k] - loop_deg[k-1])
    let crossings = crossings + 1
    if 180 + phase < margin
      let margin = 180 + phase
    end
  end
  let k = k + 1
end
if crossings > 0
  let pm_drv1_deg = margin
  print pm_drv1_deg
else
  echo loop drv1 has no unity-gain crossing
end

* margin of the second driver stage
let loop = -1/(1 - 1/(2*(ac1.vprobe_drv2#branch*ac2.v(drv_drive_drv2) - ac1.v(drv_drive_drv2)*ac2.vprobe_drv2#branch) - ac1.v(drv_drive_drv2) - ac2.vprobe_drv2#branch))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
let margin = 1000
let crossings = 0
let k = 1
while k < points
  let before = loop_db[k-1]
  let after = loop_db[k]
  if before*after <= 0
    let phase = loop_deg[k-1] + before/(before - after)*(loop_deg[k] - loop_deg[k-1])
    let crossings = crossings + 1
    if 180 + phase < margin
      let margin = 180 + phase
    end
  end
  let k = k + 1
end
if crossings > 0
  let pm_drv2_deg = margin
  print pm_drv2_deg
else
  echo loop drv2 has no unity-gain crossing
end

* least margin of the four loops
let pm_deg = min(pm_pre1_deg, min(pm_pre2_deg, min(pm_drv1_deg, pm_drv2_deg)))
print pm_deg
.endc

.end
