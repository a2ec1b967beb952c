* Lirem driver

.subckt lirem_drv_decode VDRV VSS EN MODE LIN SW SWR SWRB HOLD

* invert EN
xenp ENB EN VDRV VDRV sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58
xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42

* delay the release, about 3.5 us at typical
* DRV stays low until the bias has settled, so that RF arriving early after EN drives nothing.
* The discharge device resets the delay at once when EN falls.
xdlyr1 EN DLY1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdlyr2 DLY1 DLY2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdlyr3 DLY2 DLY3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdlyr4 DLY3 DLY4 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdlyr5 DLY4 DLY5 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdlyr6 DLY5 DLY6 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdlyr7 DLY6 DLY7 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdlyr8 DLY7 DLY8 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdlyr9 DLY8 DLY9 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdlyr10 DLY9 ENRC VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdlyc ENRC VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xdlydis ENRC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58

* HOLD = not (EN and delayed EN)
* HOLD rises at once when EN falls, before PRE can come back up from its disabled level.
xrdy1p HOLD ENRC VDRV VDRV sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 pd=4.58 as=0.58 ps=4.58
xrdy1q HOLD EN VDRV VDRV sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 pd=8.58 as=1.16 ps=8.58
xrdy1n HOLD ENRC HSTACK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 pd=4.58 as=0.58 ps=4.58
xrdy1m HSTACK EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 pd=4.58 as=0.58 ps=4.58
xrdy2p READY HOLD VDRV VDRV sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 pd=8.58 as=1.16 ps=8.58
xrdy2n READY HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 pd=4.58 as=0.58 ps=4.58

* SW = not (MODE and READY)
* EN low or the release still pending parks the chain in its switched setup.
xp1a SW MODE VDRV VDRV sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 pd=21.16 as=4.35 ps=31.74
xp1b SW READY VDRV VDRV sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 pd=21.16 as=4.35 ps=31.74
xn1a SW MODE NSTACK VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 pd=21.16 as=4.35 ps=31.74
xn1b NSTACK READY VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 pd=21.16 as=4.35 ps=31.74

* LIN = not SW
xp2 LIN SW VDRV VDRV sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 pd=42.32 as=7.25 ps=52.9
xn2 LIN SW VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 pd=21.16 as=4.35 ps=31.74

* SWRB = not (SW and READY), SWR = not SWRB
xp3a SWRB SW VDRV VDRV sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 pd=10.58 as=2.9 ps=21.16
xp3b SWRB READY VDRV VDRV sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 pd=10.58 as=2.9 ps=21.16
xn3a SWRB SW RSTACK VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 pd=10.58 as=2.9 ps=21.16
xn3b RSTACK READY VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 pd=10.58 as=2.9 ps=21.16
xp4 SWR SWRB VDRV VDRV sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 pd=21.16 as=4.35 ps=31.74
xn4 SWR SWRB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 pd=10.58 as=2.9 ps=21.16

* hold the control lines
* Each of LIN and SW carries over 1 mm of static gate width whose overlap couples the switching
* nodes in. Without the 1.9 pF bypass the kick reaches 0.35 V on SW at typical.
xholdlin LIN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xholdsw SW VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends lirem_drv_decode

.subckt lirem_drv_stage1 VDRV VSS LIN SW DRIVE GATE OUT

* feed the gate, linear mode
* About 100 ohm and the transmission gate, so that the stage has loop gain although PRE is a
* low-impedance node. The gate is LVT so that it conducts over the whole PRE swing at -40 C; a
* regular one cut off at the top of the swing and moved the stage's mean output under RF.
xrs DRIVE RSER VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xlinn RSER LIN GATE VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12
+ ad=8.7 pd=63.48 as=10.15 ps=74.06
xlinp RSER SW GATE VDRV sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24
+ ad=17.4 pd=127 as=18.85 ps=137.5

* feed the gate, switched mode, shifted down
* The edges pass through the 16 pF, and the 2.6 kohm divider holds the gate at half of PRE below
* about 10 MHz, so that DRV rests low without RF and falls soon after an abrupt RF stop.
* The LVT pair passes the coupled edge at 0.6 to 1.3 V, where a regular pair cuts off at the slow
* corners.
xcb DRIVE CBOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9
xbyn CBOT SW GATE VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24
+ ad=17.4 pd=126.96 as=20.3 ps=148.12
xbyp CBOT LIN GATE VDRV sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=48
+ ad=34.8 pd=254 as=37.7 ps=275
xra DRIVE GATE VSS sky130_fd_pr__res_high_po w=0.69 l=4.5
xrd GATE RDN VSS sky130_fd_pr__res_high_po w=0.69 l=4.5
xrdsw RDN SW VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 pd=8.58 as=1.16 ps=8.58

* amplify, LVT core
* The core keeps the stage biased in linear mode at 1.62 V and -40 C.
xp OUT GATE VDRV VDRV sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=20
+ ad=14.5 pd=105.8 as=15.95 ps=116.4
xn OUT GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8 pd=42.32 as=7.25 ps=52.9

* drive the second stage
* Sized for about 125 ps edges at its gates. The pfet is small against the nfet because the
* shifted gate swings below VSS and drives it hard, while its high level leaves the pfet on.
xbn OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=220 l=0.15 nf=44
+ ad=31.9 pd=232.8 as=33.35 ps=243.3
xbp OUT GATE VDRV VDRV sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45
+ ad=32.625 pd=238.05 as=33.7125 ps=246

.ends lirem_drv_stage1

.subckt lirem_drv_stage2 VDRV VSS LIN SW SWR SWRB HOLD DRIVE GATE OUT FAST

* feed the core, linear mode only
* The 214 ohm keeps this stage's feedback from shorting the output of the first stage. FAST is the
* first stage's input, which the switched-mode pull-down below uses.
xrs DRIVE RSER VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
xlinn RSER LIN GATE VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12
+ ad=8.7 pd=63.48 as=10.15 ps=74.06
xlinp RSER SW GATE VDRV sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24
+ ad=17.4 pd=127 as=18.85 ps=137.5

* park the core's gate high, switched mode
* The gate passes the 214 ohm and its transmission gate only in linear mode, so that MID does not
* charge the core's 2.5 pF of gate every switched-mode cycle. Parked high, the core's pfet is off
* and DRV does not charge the 1920 um enable's drains through it.
xpark GATE LIN VDRV VDRV sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 pd=4.58 as=0.58 ps=4.58

* amplify, LVT core, linear mode only
* Its size sets the linear-mode gain into the switch gate, whose Miller-multiplied load is about
* 13 ohm at 900 MHz, and much of the linear-mode current. Drawn as rows of 48 and 32 fingers.
xp OUT GATE COREP VDRV sky130_fd_pr__pfet_01v8_lvt w=960 l=0.35 nf=192
+ ad=139.2 pd=1015.6 as=145 ps=1058
xpen COREP SW VDRV VDRV sky130_fd_pr__pfet_01v8 w=1920 l=0.15 nf=384
+ ad=278.4 pd=2031.2 as=290 ps=2116
xn OUT GATE COREN VSS sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=64
+ ad=46.4 pd=338.6 as=49.3 ps=359.7
xnen COREN LIN VSS VSS sky130_fd_pr__nfet_01v8 w=640 l=0.15 nf=128
+ ad=92.8 pd=677.1 as=98.6 ps=719.4

* pull DRV down, switched mode only, turning on late
* Sized for about 115 ps edges on the coupled switch gate. Its gate is the NOR of FAST, the first
* stage's input, and DLYB, MID inverted and slowed. When PRE rises, FAST turns the pull-down off at
* once. When MID rises, DLYB falls through the weak NAND nfets and its capacitance, so the
* pull-down turns on a fixed delay later with a sharp edge, while DRV holds high on its own
* capacitance. This delay gives back the pulse width that the shifted first-stage gate takes. In
* linear mode SW is low, DLYB stays high and the pull-down stays off, adding no gain or current.
xbn OUT GATEN VSS VSS sky130_fd_pr__nfet_01v8 w=540 l=0.15 nf=77
+ ad=77.28 pd=555 as=79.32 ps=569.6
* NAND of MID and SW: strong pull-up to reset DLYB within each cycle, weak pull-down for the delay
xndp1 DLYB DRIVE VDRV VDRV sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12
+ ad=8.7 pd=63.48 as=10.15 ps=74.06
xndp2 DLYB SW VDRV VDRV sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12
+ ad=8.7 pd=63.48 as=10.15 ps=74.06
xndn1 DLYB DRIVE NDS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=5
+ ad=2.784 pd=20.36 as=4.176 ps=30.54
xndn2 NDS SW VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=5
+ ad=2.784 pd=20.36 as=4.176 ps=30.54
* 6 x 6 um, beside some 0.1 pF of drawn wiring and gates on DLYB: a longer delay widens the first
* pulse of a burst that restarts soon after a stop.
xcdly DLYB VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* NOR, its series pfets four times the nfets' width for a 75 ps rise (20 to 80%, tt) on the 540 um gate
xnorp1 NRS DLYB VDRV VDRV sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48
+ ad=34.8 pd=253.9 as=36.25 ps=264.5
xnorp2 GATEN FAST NRS VDRV sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48
+ ad=34.8 pd=253.9 as=36.25 ps=264.5
xnorn1 GATEN DLYB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12
+ ad=8.7 pd=63.48 as=10.15 ps=74.06
xnorn2 GATEN FAST VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12
+ ad=8.7 pd=63.48 as=10.15 ps=74.06

* hold DRV low until released
* The pull-up is clamped off meanwhile, so this device only has to hold DRV against the
* switch gate's coupling.
xhold OUT HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20
+ ad=14.5 pd=105.8 as=15.95 ps=116.4

* pull DRV up, switched mode once released
xbp OUT GATEP VDRV VDRV sky130_fd_pr__pfet_01v8 w=1850 l=0.15 nf=264
+ ad=268.2 pd=1927 as=270.3 ps=1941
xtpn DRIVE SWR GATEP VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+ ad=29 pd=211.6 as=30.45 ps=222.2
xtpp DRIVE SWRB GATEP VDRV sky130_fd_pr__pfet_01v8 w=360 l=0.15 nf=72
+ ad=52.2 pd=380.9 as=53.65 ps=391.5
xclampp GATEP SWR VDRV VDRV sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 pd=8.58 as=1.16 ps=8.58

.ends lirem_drv_stage2

.subckt lirem_drv_feedback1 VDRV VSS LIN SW OUT GATE

* close the loop in linear mode
* About 174 ohm, a gain near 1.3. The gate is LVT to conduct at mid-rail at -40 C.
xtgn OUT LIN TAP VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6
+ ad=4.35 pd=31.74 as=5.8 ps=42.32
xtgp OUT SW TAP VDRV sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12
+ ad=8.7 pd=63.48 as=10.15 ps=74.06
xrf TAP GATE VSS sky130_fd_pr__res_high_po w=5.73 l=1.8

.ends lirem_drv_feedback1

.subckt lirem_drv_feedback2 VDRV VSS LIN SW OUT GATE

* close the loop in linear mode
* About 270 ohm, with an LVT gate as in the first stage.
xtgn OUT LIN TAP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8 pd=42.32 as=7.25 ps=52.9
xtgp OUT SW TAP VDRV sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16
+ ad=11.6 pd=84.64 as=13.05 ps=95.22
xrf TAP GATE VSS sky130_fd_pr__res_high_po w=5.73 l=3.5

.ends lirem_drv_feedback2

.subckt lirem_drv VDRV VSS EN MODE PRE DRV FB1 GATE1 FB2 GATE2

* mode decode and release
xdecode VDRV VSS EN MODE LIN SW SWR SWRB HOLD lirem_drv_decode

* first stage
* Each feedback resistor returns through a port pair (FB1 to GATE1, FB2 to GATE2) that the
* macro joins, so that a stability bench can break each loop of the drawn block.
xstage1 VDRV VSS LIN SW PRE GATE1 MID lirem_drv_stage1
xfeedback1 VDRV VSS LIN SW MID FB1 lirem_drv_feedback1

* second stage
xstage2 VDRV VSS LIN SW SWR SWRB HOLD MID GATE2 DRV GATE1 lirem_drv_stage2
xfeedback2 VDRV VSS LIN SW DRV FB2 lirem_drv_feedback2

.ends lirem_drv
