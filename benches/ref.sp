* Lirem reference start-up

.include ip/lirem_ref.sp
.include ip/lirem_mirror.sp
.include ip/lirem_switch.sp

* supply ramp from zero over 10 us, through its source resistance
vbias vbias_source 0 pwl(0 0 10u {vdd})
rbias vbias_source vbias 0.2

* EN follows the ramp, then stays low from 30 us to 55 us
ven en_source 0 pwl(0 0 10u {vdd} 30u {vdd} 30.01u 0 55u 0 55.01u {vdd})
ren en_source en 100

* MODE on the rail: linear mode, where the replica current counts
rmode vbias mode 100

* reference loaded by the mirror and the switch, with ammeters in both outputs
* The switch drain sits at VSS, so the gate load is real and no PA current flows.
xref vbias 0 en iref_p_ref iref_n_ref lirem_ref
vsensep iref_p_ref iref_p 0
vsensen iref_n iref_n_ref 0
xmirror vbias 0 en mode iref_p iref_n irep vrep vg lirem_mirror
xswitch 0 drv vg irep vrep 0 lirem_switch
rdrv drv 0 10

* Use Gear integration: trapezoidal ringing in an ammeter between two
* capacitive nodes drifts by several percent and would hide the 1% band.
.option method=gear
.save i(vsensep) i(vsensen)

.control
set num_threads=1
tran 10n 75u 0 20n uic

* take final values before EN drops and at the end of the run
meas tran p_ramp avg i(vsensep) from=29u to=30u
meas tran n_ramp avg i(vsensen) from=29u to=30u
meas tran p_en avg i(vsensep) from=74u to=75u
meas tran n_en avg i(vsensen) from=74u to=75u

* find the last time each current lies outside 1% of its final value
let ip = i(vsensep)
let in = i(vsensen)
let ramp_window = time le 30u
let en_window = time ge 55.01u
let last_ramp_p = vecmax(time * ramp_window * (abs(ip/p_ramp - 1) gt 0.01))
let last_ramp_n = vecmax(time * ramp_window * (abs(in/n_ramp - 1) gt 0.01))
let last_en_p = vecmax(time * en_window * (abs(ip/p_en - 1) gt 0.01))
let last_en_n = vecmax(time * en_window * (abs(in/n_en - 1) gt 0.01))

* take the slower output after the ramp end and after the EN rise
let settle_ramp_us = (last_ramp_p - 10u) * 1e6
if last_ramp_n gt last_ramp_p
  let settle_ramp_us = (last_ramp_n - 10u) * 1e6
end
if settle_ramp_us lt 0
  let settle_ramp_us = 0
end
let settle_en_us = (last_en_p - 55.01u) * 1e6
if last_en_n gt last_en_p
  let settle_en_us = (last_en_n - 55.01u) * 1e6
end
if settle_en_us lt 0
  let settle_en_us = 0
end
let settle_us = settle_ramp_us
if settle_en_us gt settle_ramp_us
  let settle_us = settle_en_us
end

* withhold settle_us unless every final current lies within 0.5x to 2x of 10 uA
let iref_p_ua = p_ramp * 1e6
let iref_n_ua = n_ramp * 1e6
let iref_p_en_ua = p_en * 1e6
let iref_n_en_ua = n_en * 1e6
let low = (iref_p_ua lt 5) or (iref_n_ua lt 5) or (iref_p_en_ua lt 5) or (iref_n_en_ua lt 5)
let high = (iref_p_ua gt 20) or (iref_n_ua gt 20) or (iref_p_en_ua gt 20) or (iref_n_en_ua gt 20)
print iref_p_ua iref_n_ua iref_p_en_ua iref_n_en_ua
if low or high
  echo "a reference output settled outside 5 to 20 uA, so settle_us is withheld"
else
  print settle_ramp_us settle_en_us settle_us
end
.endc
.end
