* Lirem switch stage

.subckt lirem_switch VSS DRV VG IREP VREP DRAIN

* switch, 280 fingers of 25 um sharing drains, drawn as one row
* R_on and strap about 1.0 ohm at the coupled gate high (ss, 85 C), R / R_on about 14.7. A wider
* array lowers R_on, but its gate charge slows the drive's edges and costs PAE at slow_hot.
* 140 drain stripes, 139 inner and 2 outer source stripes, every stripe 0.29 um long
xswitch DRAIN GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7000 l=0.5 nf=280
+ ad=1015 pd=7081.2 as=1029.5 ps=7182.36

* edge dummy finger, off
xdummy VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=1
+ ad=30 pd=101.2 as=30 ps=101.2

* replica, 1/140 of the switch width: Iq(switch) = 140 I(IREP)
* 50 um x 0.5 um gives 25 um2 of gate for the 3% replica-to-switch budget
xreplica IREP VREP_INT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=1
+ ad=30 pd=101.2 as=30 ps=101.2
xrgrep IREP VREP_INT VSS sky130_fd_pr__res_high_po w=5.73 l=2
xrsense VREP_INT VREP VSS sky130_fd_pr__res_high_po w=5.73 l=2

* coupling capacitor Cc, 33 units of 30 x 30 um: 60 pF, five times the gate capacitance
xcc1 DRV GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33

* gate resistor R_g, about 300 ohm
* Low enough that the gate is back at VG within 50 ns of a burst stop, so that the next burst's
* first drain pulse stays under the drain rating.
xrg GATE VG VSS sky130_fd_pr__res_high_po w=2.85 l=2

* drain shunt, added to the switch's own drain charge at VPA = 1.4 V
xcshunt DRAIN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2

.ends lirem_switch
