* Lirem application network

* Finite DC-feed Class-E load at q = 1.412, centred on 870 MHz.
* Every L and C carries the series loss resistance of Q = 20 at f0. The L-match brings the 50 ohm
* load down to rmatch, and the series resonator is sized for rmatch plus rloss, its own and the
* match's losses at f0, with a loaded Q of 0.5. A higher loaded Q filters nothing that the match
* does not, and its losses cost about 1 dB at slow_hot. make tune sweeps these parameters.
.subckt lirem_network VPA DRAIN RFOUT VSS rmatch=13.5 ldc=2.3n qloaded=0.5 rloss=2.418 f0=870e6
.param qpass=20 w0={2*3.141592654*f0}
.param qmatch={sqrt(50/rmatch - 1)}
.param cm={qmatch/(w0*50)} lmatch={qmatch*rmatch/w0}
.param lres={qloaded*(rmatch + rloss)/w0} c0={1/(w0*w0*lres)}
.param lser={lres + lmatch}

* DC feed, K_L R / w0
lfeed VPA feed_loss {ldc}
rfeed feed_loss DRAIN {w0*ldc/qpass}

* series resonator with the match inductance folded in
cseries DRAIN series_mid {c0}
rcseries series_mid series_l {1/(w0*c0*qpass)}
lseries series_l series_loss {lser}
rlseries series_loss RFOUT {w0*lser/qpass}

* L-match shunt
cmatch RFOUT match_loss {cm}
rcmatch match_loss VSS {1/(w0*cm*qpass)}

.ends lirem_network
