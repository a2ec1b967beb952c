* Lirem power amplifier macro

.subckt lirem_pa RFIN EN MODE DRAIN VDRV VBIAS VSS

* bias
xref VBIAS VSS EN IREF_P IREF_N lirem_ref
xmirror VBIAS VSS EN MODE IREF_P IREF_N IREP VREP VG lirem_mirror

* drive chain
xpredrv VDRV VSS EN MODE RFIN PRE lirem_predrv
xdrv VDRV VSS EN MODE PRE DRV LOOP1 LOOP1 LOOP2 LOOP2 lirem_drv

* output switch
xswitch VSS DRV VG IREP VREP DRAIN lirem_switch

.ends lirem_pa
