* Lirem bias reference

.subckt lirem_ref VBIAS VSS EN IREF_P IREF_N

* enable inverter
xinvp EN_B EN VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58
xinvn EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42

* core PMOS mirror, 5 uA per branch
* LVT fits the degenerated branch inside 1.62 V at ss and -40 C. W/L = 0.5
* and 128 um2 keep the error from this mirror, which the loop doubles, near 1%.
xpcopy NGATE PGATE VBIAS VBIAS sky130_fd_pr__pfet_01v8_lvt w=8 l=16 nf=2
+ ad=1.16 pd=8.58 as=2.32 ps=17.16
xpdiode PGATE PGATE VBIAS VBIAS sky130_fd_pr__pfet_01v8_lvt w=8 l=16 nf=2
+ ad=1.16 pd=8.58 as=2.32 ps=17.16

* core NMOS pair, K = 4, 32 um2 unit
xndiode NGATE NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1
+ ad=1.16 pd=8.58 as=1.16 ps=8.58
xndegen PGATE NGATE DEGEN VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4
+ ad=2.32 pd=17.16 as=3.48 ps=25.74

* degeneration, about 24 kohm for 5 uA at typical
xrdegen DEGEN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=50

* outputs, twice the core unit for 10 uA
xoutp IREF_P PGATE VBIAS VBIAS sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=4
+ ad=2.32 pd=17.16 as=3.48 ps=25.74
xoutn IREF_N NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2
+ ad=1.16 pd=8.58 as=2.32 ps=17.16

* start-up
* The long load keeps the idle start-up current under 1 uA. The sense device
* is four times the core unit in W/L, so it holds START near VSS once the core runs.
xsuload START EN_B VBIAS VBIAS sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xsusense START NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 pd=4.58 as=0.58 ps=4.58
xsukick PGATE START VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58

* power-down clamps, parallel to the core
xoffstart START EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xoffp PGATE EN VBIAS VBIAS sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58
xoffn NGATE EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58

* wire loads to the mirror, estimated
cwirefp IREF_P VSS 0.1p
cwirefn IREF_N VSS 0.1p

.ends lirem_ref
