* Lirem predriver

* Both stages are AC-coupled and self-biased, so under RF each input sits at the mean of its
* stage's output, not at the trip point. When the RF stops, each input starts from there and
* relaxes to the trip point over a few ns. Both trip points are placed so that this start lies on
* the side that drives PRE low (DRV low, switch off).

.subckt lirem_predrv_stage1 VDRV VSS EN ENB RFIN GATE OUT

* terminate RFIN, four 200 ohm strips
xterm RFIN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.25 m=4

* couple the input
* The 3.3 pF stays large against the Miller-multiplied gate, so little of RFIN is lost.
xcin RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* amplify, LVT pfet, regular nfet
* The pfet-heavy ratio puts the trip point 0.03 to 0.11 V above mid-rail over the corners, so that
* an abrupt RF stop leaves OUT high. The regular nfet keeps that margin at -40 C.
xp OUT GATE PSRC VDRV sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=80
+ ad=58 pd=423.2 as=59.45 ps=433.8
xn OUT GATE FOOT VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=17.4 pd=127 as=18.85 ps=137.5

* gate with EN
* Without EN both the foot and the header are off and OUT and GATE rest low. The stage then
* restarts with OUT rising, which pushes the second stage toward PRE low.
xnen FOOT EN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=17.4 pd=127 as=18.85 ps=137.5
xhdr PSRC ENB VDRV VDRV sky130_fd_pr__pfet_01v8 w=800 l=0.15 nf=80
+ ad=116 pd=836 as=117.5 ps=846.6
xoutoff OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 pd=4.58 as=0.58 ps=4.58

.ends lirem_predrv_stage1

.subckt lirem_predrv_gain_cut VDRV VSS LIN LINB OUT GATE

* about 175 ohm, joined only in linear mode
xrlin OUT TAPLIN VSS sky130_fd_pr__res_high_po w=5.73 l=2
xlinn TAPLIN LIN GATE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4
+ ad=2.9 pd=21.16 as=4.35 ps=31.74
xlinp TAPLIN LINB GATE VDRV sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8
+ ad=5.8 pd=42.32 as=7.25 ps=52.9

.ends lirem_predrv_gain_cut

.subckt lirem_predrv_feedback1 VDRV VSS LIN LINB OUT GATE

* bias at the trip point, about 2.9 kohm
* Short enough that the input relaxes within a few ns after an RF stop.
xrf OUT GATE VSS sky130_fd_pr__res_high_po w=0.69 l=5

* cut the gain in linear mode
* The first stage's gain falls from about 4.6 to 1.8, so that no stage clips before the switch
* stage compresses.
xcut VDRV VSS LIN LINB OUT GATE lirem_predrv_gain_cut

.ends lirem_predrv_feedback1

.subckt lirem_predrv_stage2 VDRV VSS EN DRIVE GATE OUT

* couple from the first stage
* Each stage then biases on its own trip point, so their trip points need not match.
xcc DRIVE GATE sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* amplify, LVT
* The nfet-heavy ratio sets the trip point, and PRE at rest, at 0.41 to 0.46 of the rail, below
* PRE's mean under RF, so that an RF stop leaves PRE low. It also keeps PRE at rest well under
* the trip point of the first driver stage.
xp OUT GATE VDRV VDRV sky130_fd_pr__pfet_01v8_lvt w=210 l=0.35 nf=42
+ ad=30.45 pd=222.2 as=31.9 ps=232.8
xn OUT GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=220 l=0.15 nf=44
+ ad=31.9 pd=232.8 as=33.35 ps=243.3

* force PRE low without EN
* The pull-up holds GATE against the first stage's restart, while the feedback switch is open.
xpen GATE EN VDRV VDRV sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 pd=21.16 as=4.35 ps=31.74

* wire load of PRE, an estimate
cwire OUT VSS 30f

.ends lirem_predrv_stage2

.subckt lirem_predrv_feedback2 VDRV VSS ENDLY ENDLYB LIN LINB OUT GATE

* bias at the trip point, about 2.4 kohm
* The series gate opens while the stage is held, so that the held gate draws no current through
* the resistor. A full LVT transmission gate keeps PRE's duty cycle, which an nfet alone cut.
xrf OUT TAP VSS sky130_fd_pr__res_high_po w=0.69 l=4
xswn TAP ENDLY GATE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4
+ ad=2.9 pd=21.16 as=4.35 ps=31.74
xswp TAP ENDLYB GATE VDRV sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8
+ ad=5.8 pd=42.32 as=7.25 ps=52.9

* cut the gain in linear mode
xcut VDRV VSS LIN LINB OUT GATE lirem_predrv_gain_cut

.ends lirem_predrv_feedback2

.subckt lirem_predrv VDRV VSS EN MODE RFIN PRE

* invert EN
xinvp ENB EN VDRV VDRV sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58
xinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42

* decode linear mode, LIN = EN and MODE
xlbpa LINB EN VDRV VDRV sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58
xlbpb LINB MODE VDRV VDRV sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58
xlbna LINB EN LSTACK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58
xlbnb LSTACK MODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58
xlp LIN LINB VDRV VDRV sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 pd=4.58 as=0.58 ps=4.58
xln LIN LINB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58

* first stage
xstage1 VDRV VSS EN ENB RFIN GATE1 MID lirem_predrv_stage1
xfeedback1 VDRV VSS LIN LINB MID GATE1 lirem_predrv_feedback1

* release the second stage 16 to 33 ns after EN rises
* The first stage's output settles from high to its rest level in about 15 ns after EN rises (tt);
* until then the second stage's gate is held high, so PRE then rises from low to rest without
* overshoot. The release is delayed and the hold is immediate: the discharge device resets the
* delay as soon as EN falls.
xdlyr EN ENRC VSS sky130_fd_pr__res_high_po w=0.35 l=80
xdlyc ENRC VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xdlydis ENRC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58
xb1p ENRCB ENRC VDRV VDRV sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58
xb1n ENRCB ENRC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xb2p ENDLY ENRCB VDRV VDRV sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 pd=4.58 as=0.58 ps=4.58
xb2n ENDLY ENRCB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58

* second stage
xstage2 VDRV VSS ENDLY MID GATE2 PRE lirem_predrv_stage2
xfeedback2 VDRV VSS ENDLY ENRCB LIN LINB PRE GATE2 lirem_predrv_feedback2

.ends lirem_predrv
