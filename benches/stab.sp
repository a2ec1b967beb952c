* Lirem driver loop stability

.include ip/lirem_predrv.sp
.include ip/lirem_drv.sp
.include ip/lirem_switch.sp
.include ip/lirem_network.sp
.include benches/strap.sp

* drive chain in linear mode with its four loops open at ports
* Each loop returns through a pair: the feedback end (FB) and the stage gate (G). Joined pairs
* close the loop; a probe between them breaks it. VG is held at 0.85 V through 1 kohm in place
* of the bias blocks, because an AC operating point can leave a beta multiplier off.
.subckt stab_chain PFB1 PG1 PFB2 PG2 DFB1 DG1 DFB2 DG2
vsupply supply 0 {vdd}
rsupply supply vdrv 0.2
vpa vpa 0 {vpa}
vsource source 0 dc 0
rsource source rfin 50
ven en 0 {vdd}
vmode mode 0 {vdd}
xpre1 vdrv 0 en 0 rfin PG1 mid lirem_predrv_stage1
xprefeedback1 vdrv 0 en 0 mid PFB1 lirem_predrv_feedback1
xpre2 vdrv 0 en mid PG2 pre lirem_predrv_stage2
xprefeedback2 vdrv 0 en 0 en 0 pre PFB2 lirem_predrv_feedback2
xdrv vdrv 0 en mode pre drv DFB1 DG1 DFB2 DG2 lirem_drv
xswitch 0 drv vg 0 0 switch_drain lirem_switch
rstrap switch_drain drain {rstrap} tc1={tcstrap}
vbias bias 0 0.85
rbias bias vg 1k
xnetwork vpa drain rfout 0 lirem_network
rload rfout 0 50
.ends stab_chain

* one chain per loop, broken at that loop's pair
xpre1 drive_pre1 load_pre1 b2 b2 c1 c1 c2 c2 stab_chain
vprobe_pre1 load_pre1 drive_pre1 dc 0 ac 1
iprobe_pre1 0 drive_pre1 dc 0 ac 0
xpre2 a1 a1 drive_pre2 load_pre2 d1 d1 d2 d2 stab_chain
vprobe_pre2 load_pre2 drive_pre2 dc 0 ac 1
iprobe_pre2 0 drive_pre2 dc 0 ac 0
xdrv1 e1 e1 e2 e2 drive_drv1 load_drv1 f2 f2 stab_chain
vprobe_drv1 load_drv1 drive_drv1 dc 0 ac 1
iprobe_drv1 0 drive_drv1 dc 0 ac 0
xdrv2 g1 g1 g2 g2 g3 g3 drive_drv2 load_drv2 stab_chain
vprobe_drv2 load_drv2 drive_drv2 dc 0 ac 1
iprobe_drv2 0 drive_drv2 dc 0 ac 0

.control
set num_threads=1
save v(drive_pre1) vprobe_pre1#branch v(drive_pre2) vprobe_pre2#branch v(drive_drv1) vprobe_drv1#branch v(drive_drv2) vprobe_drv2#branch

* inject voltage, then current, at every break
ac dec 40 1meg 100g
foreach loopname pre1 pre2 drv1 drv2
  alter vprobe_{$loopname} acmag=0
  alter iprobe_{$loopname} acmag=1
end
ac dec 40 1meg 100g
let points = length(frequency)

* Tian's return ratio T = -1/(1 - 1/(2(BC - AD) - A - D)), where A and B are V(drive) and I(vprobe)
* of the voltage run and C and D those of the current run. ngspice counts I(vprobe) from the load
* side into the drive side, which flips the signs of the textbook form. Every crossing of 0 dB
* is checked, and a loop without one prints no margin, so that pm_deg fails.
let pm_deg = 1000
let found = 0
foreach loopname pre1 pre2 drv1 drv2
  let loop = -1/(1 - 1/(2*(ac1.vprobe_{$loopname}#branch*ac2.v(drive_{$loopname}) - ac1.v(drive_{$loopname})*ac2.vprobe_{$loopname}#branch) - ac1.v(drive_{$loopname}) - ac2.vprobe_{$loopname}#branch))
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
    let pm_{$loopname}_deg = margin
    print pm_{$loopname}_deg
    let found = found + 1
    if margin < pm_deg
      let pm_deg = margin
    end
  else
    echo loop $loopname has no unity-gain crossing
  end
end

* least margin of the four loops, only when every loop has one
if found = 4
  print pm_deg
end
.endc

.end
