* Lirem driver

.subckt lirem_drv_decode VDRV VSS MODE LIN SW

* buffer MODE
* LIN is high in linear mode and SW in switched mode.
xp1 SW MODE VDRV VDRV sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 pd=21.16 as=4.35 ps=31.74
xn1 SW MODE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 pd=10.58 as=2.9 ps=21.16
xp2 LIN SW VDRV VDRV sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 pd=42.32 as=7.25 ps=52.9
xn2 LIN SW VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 pd=21.16 as=4.35 ps=31.74

* hold LIN and SW
* Each net carries over 1 mm of static gate width whose overlap couples the switching nodes in.
* Without the 1.9 pF bypass the kick reaches 0.35 V on SW at typical.
xholdlin LIN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xholdsw SW VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends lirem_drv_decode

.subckt lirem_drv_stage1 VDRV VSS LIN SW DRIVE GATE OUT

* feed the gate
* In linear mode the gate is fed through about 129 ohm, so that the stage has loop gain although
* PRE is a low-impedance node. The transmission gate shorts the resistor in switched mode.
xrs DRIVE GATE VSS sky130_fd_pr__res_high_po w=5.73 l=1
xbyn DRIVE SW GATE VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12
+ ad=8.7 pd=63.48 as=10.15 ps=74.06
xbyp DRIVE LIN GATE VDRV sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24
+ ad=17.4 pd=127 as=18.85 ps=137.5

* amplify, LVT core
* The core keeps the stage biased in linear mode at 1.62 V and -40 C.
xp OUT GATE VDRV VDRV sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=20
+ ad=14.5 pd=105.8 as=15.95 ps=116.4
xn OUT GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8 pd=42.32 as=7.25 ps=52.9

* drive the second stage
* Sized for about 125 ps edges at its gates. These regular devices also conduct in linear mode,
* except at the slow and cold corner.
xbn OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=220 l=0.15 nf=44
+ ad=31.9 pd=232.8 as=33.35 ps=243.3
xbp OUT GATE VDRV VDRV sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=120
+ ad=87 pd=634.8 as=88.45 ps=645.4

* skew up in switched mode
* The leg raises the trip point 24 to 49 mV above PRE at rest over the corners, against a mismatch
* sigma near 1.4 mV, so that DRV rests low without RF. It is LVT because a regular pfet is off at
* mid-rail at -40 C, where the regular nfet still conducts.
xskew OUT GATE SKEW VDRV sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=60
+ ad=43.5 pd=317.4 as=44.95 ps=328
xskewen SKEW LIN VDRV VDRV sky130_fd_pr__pfet_01v8 w=450 l=0.15 nf=90
+ ad=65.25 pd=476.1 as=66.7 ps=486.7

* wire load across the second stage, an estimate
cwire OUT VSS 50f

.ends lirem_drv_stage1

.subckt lirem_drv_stage2 VDRV VSS LIN SW DRIVE GATE OUT

* feed the core
* The 214 ohm keeps this stage's feedback from shorting the output of the first stage.
xrs DRIVE GATE VSS sky130_fd_pr__res_high_po w=5.73 l=2.5

* amplify, LVT core, linear mode only
* Its size sets the linear-mode gain into the switch gate and much of the linear-mode current.
xp OUT GATE COREP VDRV sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=48
+ ad=34.8 pd=253.9 as=36.25 ps=264.5
xpen COREP SW VDRV VDRV sky130_fd_pr__pfet_01v8 w=480 l=0.15 nf=96
+ ad=69.6 pd=507.8 as=71.05 ps=518.4
xn OUT GATE COREN VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16
+ ad=11.6 pd=84.64 as=13.05 ps=95.22
xnen COREN LIN VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32
+ ad=23.2 pd=169.3 as=24.65 ps=179.9

* pull DRV down, switched mode only
* Sized for about 115 ps edges on the coupled switch gate. Its gate is reached through a
* transmission gate and clamped off in linear mode, so that it adds no gain or current there.
xbn OUT GATEN VSS VSS sky130_fd_pr__nfet_01v8 w=540 l=0.15 nf=77
+ ad=79.32 pd=569.6 as=79.32 ps=569.6
xtnn DRIVE SW GATEN VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30
+ ad=21.75 pd=158.7 as=23.2 ps=169.3
xtnp DRIVE LIN GATEN VDRV sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=36
+ ad=26.1 pd=190.4 as=27.55 ps=201
xclampn GATEN LIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 pd=4.58 as=0.58 ps=4.58

* pull DRV up, switched mode only
xbp OUT GATEP VDRV VDRV sky130_fd_pr__pfet_01v8 w=1850 l=0.15 nf=264
+ ad=268.2 pd=1927 as=270.3 ps=1941
xtpn DRIVE SW GATEP VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+ ad=29 pd=211.6 as=30.45 ps=222.2
xtpp DRIVE LIN GATEP VDRV sky130_fd_pr__pfet_01v8 w=360 l=0.15 nf=72
+ ad=52.2 pd=380.9 as=53.65 ps=391.5
xclampp GATEP SW VDRV VDRV sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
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

.subckt lirem_drv VDRV VSS MODE PRE DRV

* mode decode
xdecode VDRV VSS MODE LIN SW lirem_drv_decode

* first stage
xstage1 VDRV VSS LIN SW PRE GATE1 MID lirem_drv_stage1
xfeedback1 VDRV VSS LIN SW MID GATE1 lirem_drv_feedback1

* second stage
xstage2 VDRV VSS LIN SW MID GATE2 DRV lirem_drv_stage2
xfeedback2 VDRV VSS LIN SW DRV GATE2 lirem_drv_feedback2

.ends lirem_drv
