* Lirem application network

* Finite DC-feed Class-E load at q = 1.412, centred on 870 MHz.
* Every L and C carries the series loss resistance of Q = 20 at f0, and the
* element values are set so that the drain sees 17 ohm with those losses.
.subckt lirem_network VPA DRAIN RFOUT VSS
.param f0=870e6 qpass=20 w0={2*3.141592654*f0}
.param ldc=2.3n c0=5.4p lser=10.2n cm=6.3p

* DC feed, K_L R / w0
lfeed VPA feed_loss {ldc}
rfeed feed_loss DRAIN {w0*ldc/qpass}

* series resonator, Q_L = 2, with the match inductance folded in
cseries DRAIN series_mid {c0}
rcseries series_mid series_l {1/(w0*c0*qpass)}
lseries series_l series_loss {lser}
rlseries series_loss RFOUT {w0*lser/qpass}

* L-match shunt, 50 ohm down to about 12.5 ohm
cmatch RFOUT match_loss {cm}
rcmatch match_loss VSS {1/(w0*cm*qpass)}

.ends lirem_network
