* Lirem predriver

.subckt lirem_predrv_stage1 VDRV VSS EN RFIN GATE OUT

* terminate RFIN, four 200 ohm strips
xterm RFIN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.25 m=4

* couple the input
* The 3.3 pF stays large against the Miller-multiplied gate, so little of RFIN is lost.
xcin RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* amplify, LVT
* LVT keeps the self-biased stage in strong inversion at 1.62 V and -40 C. The wide stacked nfet
* sets the trip point below mid-rail, which trims the duty cycle at PRE back to 50%.
xp OUT GATE VDRV VDRV sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8
+ ad=5.8 pd=42.32 as=7.25 ps=52.9
xn OUT GATE FOOT VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16
+ ad=11.6 pd=84.64 as=13.05 ps=95.22

* gate with EN
xnen FOOT EN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+ ad=11.6 pd=84.64 as=13.05 ps=95.22
xpen OUT EN VDRV VDRV sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58

.ends lirem_predrv_stage1

.subckt lirem_predrv_feedback1 OUT GATE VSS

* bias at the trip point, about 5.2 kohm
xrf OUT GATE VSS sky130_fd_pr__res_high_po w=0.69 l=10

.ends lirem_predrv_feedback1

.subckt lirem_predrv_stage2 VDRV VSS EN DRIVE GATE OUT

* couple from the first stage
* Each stage then biases on its own trip point, so their trip points need not match.
xcc DRIVE GATE sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* amplify, LVT
* Sized to drive the first driver stage. The nfet-heavy ratio also puts PRE at rest a little
* below the trip point of that stage in switched mode.
xp OUT GATE VDRV VDRV sky130_fd_pr__pfet_01v8_lvt w=210 l=0.35 nf=42
+ ad=30.45 pd=222.2 as=31.9 ps=232.8
xn OUT GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=95 l=0.15 nf=19
+ ad=14.5 pd=105.8 as=14.5 ps=105.8

* force PRE low without EN
* The pull-up must beat the feedback resistor, which then carries under 1 mA.
xpen GATE EN VDRV VDRV sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 pd=10.58 as=2.9 ps=21.16

* wire load of PRE, an estimate
cwire OUT VSS 30f

.ends lirem_predrv_stage2

.subckt lirem_predrv_feedback2 OUT GATE VSS

* bias at the trip point, about 2.4 kohm
xrf OUT GATE VSS sky130_fd_pr__res_high_po w=0.69 l=4

.ends lirem_predrv_feedback2

.subckt lirem_predrv VDRV VSS EN RFIN PRE

* first stage
xstage1 VDRV VSS EN RFIN GATE1 MID lirem_predrv_stage1
xfeedback1 MID GATE1 VSS lirem_predrv_feedback1

* second stage
xstage2 VDRV VSS EN MID GATE2 PRE lirem_predrv_stage2
xfeedback2 PRE GATE2 VSS lirem_predrv_feedback2

.ends lirem_predrv
