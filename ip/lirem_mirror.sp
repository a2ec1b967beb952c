* Lirem bias mirror and gate-bias select

.subckt lirem_mirror VBIAS VSS EN MODE IREF_P IREF_N IREP VREP VG

* decode EN and MODE
xinvenp EN_B EN VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26
xinvenn EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xinvmodep MODE_B MODE VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26
xinvmoden MODE_B MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42

* switched mode: SW = EN and not MODE
xnandswpa SW_B EN VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26
xnandswpb SW_B MODE_B VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26
xnandswna SW_B EN SW_STACK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26
xnandswnb SW_STACK MODE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26
xinvswp SW SW_B VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26
xinvswn SW SW_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42

* linear mode: LIN = EN and MODE
xnandlinpa LIN_B EN VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26
xnandlinpb LIN_B MODE VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26
xnandlinna LIN_B EN LIN_STACK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26
xnandlinnb LIN_STACK MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26
xinvlinp LIN LIN_B VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26
xinvlinn LIN LIN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42

* NMOS input, 10 uA from IREF_P
* W/L = 4 keeps the overdrive near 0.1 V, so its copies work from the 0.2 V
* left under the level shifter at 1.62 V.
xnmain IREF_P IREF_P VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4
+ ad=2.32 pd=17.16 as=3.48 ps=25.74
xnchain FB IREF_P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad=1.16 pd=8.58 as=1.16 ps=8.58
xnfeed PFEED IREF_P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad=1.16 pd=8.58 as=1.16 ps=8.58

* PMOS input with low-voltage cascode, 10 uA into IREF_N
* The 15 kohm drop sets the input device's drain near that of the replica
* source. 64 um2 of LVT gate keeps this mirror's share of the replica-current
* error near 1%.
xpmain PMID PBIAS VBIAS VBIAS sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4
+ ad=2.32 pd=17.16 as=3.48 ps=25.74
xpmcas PBIAS IREF_N PMID VBIAS sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2
+ ad=1.16 pd=8.58 as=2.32 ps=17.16
xrcas PBIAS IREF_N VSS sky130_fd_pr__res_high_po w=0.69 l=30.7

* replica source, 10 x the input: 100 uA into IREP
xprep RMID PBIAS VBIAS VBIAS sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=40
+ ad=23.2 pd=171.6 as=24.36 ps=180.18
xprcas IREP RCAS RMID VBIAS sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=20
+ ad=11.6 pd=85.8 as=12.76 ps=94.38

* replica on in linear mode only
* The cascode gate is switched instead of the branch, so no switch drop
* enters the 0.6 V left above the replica at 1.62 V.
xrcasn RCAS LIN IREF_N VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58
xrcasp RCAS LIN_B IREF_N VBIAS sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58
xrcasoff RCAS LIN VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26

* replica source, switched mode: 15 uA into IREP
* The replica then sits near the switch threshold at every corner, and MID follows it.
xprepsw SMID PBIAS VBIAS VBIAS sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=6
+ ad=3.48 pd=25.74 as=4.64 ps=34.32
xprcassw IREP SCAS SMID VBIAS sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=3
+ ad=2.32 pd=17.16 as=2.32 ps=17.16
xscasn SCAS SW IREF_N VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58
xscasp SCAS SW_B IREF_N VBIAS sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58
xscasoff SCAS SW VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26

* switched-mode level: replica plus 5 uA through 41 kohm
* The shift current also flows through the replica, which carries 20 uA in switched mode. The
* 0.2 V shift lifts the coupled gate's high level and so lowers R_on at slow_hot, while VG stays
* under 1.0 V at tt and fast_cold.
xpshift HMID PBIAS VBIAS VBIAS sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2
+ ad=1.16 pd=8.58 as=2.32 ps=17.16
xpshcas MID IREF_N HMID VBIAS sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 pd=8.58 as=1.16 ps=8.58
xrshift SHIFT VREP VSS sky130_fd_pr__res_high_po w=0.69 l=85

* open the shift while disabled
* Otherwise the precharged FA feeds the replica through its diode, MID and the shift resistor.
xshn MID EN SHIFT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1
+ ad=0.58 pd=4.58 as=0.58 ps=4.58
xshp MID EN_B SHIFT VBIAS sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=1.16 pd=8.58 as=1.16 ps=8.58

* level-shifter bias, 2.5 uA
* A wide LVT diode gives the chain source a low overdrive, because the
* cascoded PBIAS line needs more drain headroom than FA leaves.
xpfeed PFEED PFEED VBIAS VBIAS sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2
+ ad=2.9 pd=20.58 as=5.8 ps=41.16
xpchain FA PFEED VBIAS VBIAS sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2
+ ad=2.9 pd=20.58 as=5.8 ps=41.16

* level-shifter diodes around MID
* Weak inversion and LVT keep Vgs plus Vsg near 1.2 V at ss and -40 C.
* Each PMOS sits in its own well tied to its source, so the diode and the
* output see the same threshold.
xfn1 FA FA MID VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2
+ ad=2.9 pd=20.58 as=5.8 ps=41.16
xfp1 FB FB MIDP MIDP sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4
+ ad=5.8 pd=41.16 as=8.7 ps=61.74

* join the diodes when enabled
* The gap stops the precharged FA and FB from drawing current through the
* diodes while disabled. The PMOS well goes to VBIAS, because a well on
* MIDP would forward-bias from MID.
xmidn MID EN MIDP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1
+ ad=0.58 pd=4.58 as=0.58 ps=4.58
xmidp MID EN_B MIDP VBIAS sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=1.16 pd=8.58 as=1.16 ps=8.58

* push-pull VG source, 12 x the diodes: about 40 uA and 0.5 kohm at typical
* The current sets R_VG, so that (R_VG + R_g)(Cc + Cgate) stays under
* 200 ns at ss and -40 C, where the reference current is lowest.
xfn2 NDRAIN FA VG VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 nf=24
+ ad=34.8 pd=246.96 as=37.7 ps=267.54
xfp2 PDRAIN FB VG VG sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 nf=48
+ ad=69.6 pd=493.92 as=72.5 ps=514.5

* bypass the follower gates
* Without these the followers' inductive output rings with the 75 pF gate
* load, and the gate takes over a microsecond to settle.
xcfa FA VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
xcfb FB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1

* open the follower drains outside switched mode
* FA and FB stay biased in linear mode, so a change back to switched mode
* needs no recharge of the 2 pF gate bypasses.
xswn NDRAIN SW_B VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 pd=8.58 as=1.16 ps=8.58
xswp PDRAIN SW VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 pd=4.58 as=0.58 ps=4.58

* replica gate to VG in linear mode
* About 230 ohm, so that the gate settles in linear mode within 200 ns as it does in switched mode.
xselvn VG LIN VREP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8 pd=42.32 as=7.25 ps=52.9
xselvp VG LIN_B VREP VBIAS sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16
+ ad=11.6 pd=84.64 as=13.05 ps=95.22

* VG to VSS when disabled
xvgoff VG EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 pd=4.58 as=0.58 ps=4.58

* VG bypass, 20 pF
xcbypass VG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11

* power-down clamps on the gate lines
xpbiasoff PBIAS EN VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26
xpfeedoff PFEED EN VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26
xnbiasoff IREF_P EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42

* precharge the follower gates while disabled
* FA starts high and FB low, so VG settles within about 2.5 us of EN rising
* instead of 5 us, when 2.5 uA alone would charge the 2 pF gate bypasses.
xfapre FA EN VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26
xfbpre FB EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42

.ends lirem_mirror
