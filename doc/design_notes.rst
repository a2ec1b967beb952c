Design notes
============

These notes keep each design failure met while the blocks were built, with its cause and the
fix taken. Figures are from the schematic and name the run that gave them. Probe runs were plain
ngspice decks outside the repository, with the kit's models at the corner named.

Switch stage and network
------------------------

Drain shunt too small
   With the shunt MIM cut from three 30 x 30 um units to one or none, drain efficiency at
   slow_hot fell to 36% and 24% (probe with an ideal 50 ps DRV pulse, 868 MHz, VPA 1.2 V). The
   switch's own drain capacitance is only 3.4 pF at 1.3 V (4.3 pF at 0 V), well short of the
   7.4 pF that the q = 1.412 design needs. Three units (5.45 pF) gave the best efficiency of
   zero to six units and a peak of 3.8 V at 1.3 V (tt), so the shunt stays at three units.

Pout at slow_hot with an ideal drive
   The same probe gave 15.6 to 16.0 dBm at slow_hot across 868 and 915 MHz, against 17.0 dBm
   in the plan's budget, while R_on there is 1.0 ohm at a 1.5 V gate, so R / R_on is about 17.
   This is not fixed yet and stands in the pending list with the ``sw`` figures.

Simulation time of the switched-mode bench
   A 2 ps time step made one ``sw`` run take 7 minutes. A 5 ps step gave the same Pout within
   0.01 dB and the same drain peak within 3 mV in 2 minutes 53 seconds (tt, 868 MHz), so every
   transient deck uses 5 ps.

Drain overstress after an abrupt RF stop
   ``signoff sim signoff/lirem.toml seq --corner tt`` gave a drain peak of 6.40 V (limit 5.5 V).
   The peak comes from the eight phase-stepped abrupt stops (4.8 to 6.4 V), not from steady
   state (4.1 V) or the EN edges (4.1 V). When the RF stops while PRE is high, PRE relaxes to
   its rest level over about 0.5 ns instead of switching, so the last DRV pulse is about
   0.25 ns long. The DC feed gains about 0.15 A in that time and puts it into the drain shunt.
   The 24 to 49 mV designed offset in the first driver stage makes DRV rest low in steady state
   but is far too small to end the pulse promptly.

   A probe deck (170 ns, 868 MHz, VPA 1.4 V, RF stopped abruptly after 104 + k/8 cycles, k = 0
   to 7) gave 3.9 to 6.8 V at tt and 7.1 to 8.5 V at fast_cold with the present blocks. It shows
   two causes. At tt the chain lingers: the RF stops at the first predriver stage's trip point,
   so every stage slews toward mid-rail on its quiescent current, and PRE takes about 0.4 ns
   instead of 0.1 ns to fall. At fast_cold the first predriver stage trips at 0.77 V, 0.22 V
   under mid-rail; under RF its AC-coupled gate sits at the output's mean, so when the RF stops
   the gate is on the "PRE high" side and PRE rises to 1.6 V and decays over about 3 ns, keeping
   DRV high for a nanosecond. Three attempts, none kept:

   1. A skew leg three times larger in the first driver stage moved its trip point by only
      50 mV (the regular NMOS sets it) and loaded PRE: 6.8 V at tt.
   2. A first predriver stage with its trip point above mid-rail (PMOS 200 or 400 um) and, in
      switched mode, a 16 pF coupling with a 0.6 divider in front of the first driver stage, so
      that PRE at rest sits 0.35 V under its trip point: 4.6 V at tt, 4.7 V at fast_cold and
      5.2 V at slow_cold with the 400 um stage. The offset narrows every DRV pulse, and the DRV
      duty cycle fell from 48% to 40% at tt (35% at slow_cold).
      ``signoff sim signoff/lirem.toml sw --corner tt`` then gave 16.66 to 16.76 dBm and a PAE
      of 27.1 to 27.7%, below the 28% row at typical. Widening the pulses again by a later turn-off
      widens the last pulse by as much, and the drain peak rose with the duty cycle in every
      variant (5.1 V at tt for 42%).
   3. The same predriver with a 0.15 to 0.25 V shift kept 41 to 42% duty, but DRV turned on
      again as PRE came back to rest after the stop: 5.5 to 6.0 V.

   The blocks stay as they were and ``seq_vds_peak`` stays pending. A fix needs the chain to
   decide within about 0.1 ns after the input stops without narrowing the pulse, for instance a
   duty-cycle servo after a stage with a large offset, and the drive power it costs must come
   out of the PAE margin at typical, which is 0.7 points.

Bias blocks
-----------

Reference mismatch
   IREF_N sigma over mean was 4.3% at tt and 5.8% at slow_cold, from 16 to 32 um2 devices at low
   overdrive, with the loop doubling the PMOS mirror error. The PMOS pair now has W/L = 0.5 with
   128 um2 and the NMOS unit 32 um2, giving 1.8% at tt and 2.3% at slow_cold.

Level shifter out of headroom at 1.62 V and -40 C
   The source and sink of the VG level shifter were in triode and the chain ran at about half
   current, because of PMOS body effect, an NMOS source at 0.8 V and a chain source copied from
   the cascoded line. Each PMOS now sits in its own well tied to its source, the devices are wide
   weak-inversion LVT ones, a separate low-overdrive feed diode sets the chain, and the NMOS
   input has W/L = 4.

Gate time constant
   The mid-rail VG source first had 1.7 kohm of output resistance, for a gate time constant of
   212 ns at slow_cold. Raising its output current to twelve times the chain current brings it
   to about 800 ohm and 114 ns. Wider output devices made it worse, through their own
   capacitance.

Follower ringing
   The VG followers rang with the 75 pF gate load at a period of about 1 us. A 1.8 pF MIM on each
   follower gate damps it.

Precharge current while disabled
   Precharging the follower gates while EN is low drew 68 uA through the diodes, and a first try
   also forward-biased a well. The middle node is now split by an EN switch and the PMOS well sits
   on VBIAS, so the disabled current is 8 nA. The same precharge brings VG's settling after an EN
   rise from 5 us to 2.0 us at slow_cold.

Ammeter ringing in the reference bench
   With trapezoidal integration the ammeters between two capacitive nodes rang by 0.8 uA and
   drifted by 10%, which hides a 1% band. The ``ref`` bench uses Gear integration.

Slow gate bias in linear mode
   ``signoff run signoff/lirem.toml`` gave ``lin_pss`` = 0.054 dB at slow_cold (limit 0.05 dB),
   with the gain still rising from 12.3 dB at 500 ns to 13.6 dB at 800 ns. In linear mode VG was
   fed from the replica through a 9.4 kohm sense resistor and a 2.3 kohm select gate into about
   95 pF, a time constant near 1 us, while the RF shifts the drive chain's mean level. The sense
   resistor is now about 190 ohm and the select gate about 230 ohm, and
   ``signoff sim signoff/lirem.toml lin --corner slow_cold`` gives 18.1 dB and 0.045 dB. Pout
   still creeps up by about 0.4 dB in each 33 ns after the RF starts at slow_cold, so this row
   has little margin until the chain's drift under RF is found.

Drive chain
-----------

Chained feedback stages biasing each other off
   With DC coupling the trip-point mismatch of each stage was amplified by the next, and the
   driver output rested near 0.07 V in linear mode. The predriver's second stage is AC-coupled,
   and series resistors feed both driver-stage inputs.

No gain at slow_cold
   Regular-threshold PMOS and NMOS thresholds add up to about 1.74 V, above the 1.62 V rail, so
   self-biased regular inverters had a gain of 0.014 at slow_cold. Every device that must
   conduct at mid-rail in linear mode is LVT.

Linear gain of one large feedback stage
   At 900 MHz the load sets the gain of a large resistive-feedback driver (about gm over omega C),
   so feedback barely lowered it, and a full-size core drew 50 to 90 mA. The last stage now has a
   small LVT core for linear mode, and its large pull-up and pull-down are switched-mode only,
   clamped off in linear mode.

First driver loop without a unity-gain crossing
   Both nodes of the first driver loop were held at low impedance by the neighbouring stages, and
   its loop gain peaked at -3.3 dB. The series resistors at both driver-stage inputs give it a
   crossing with 66 to 89 degrees of margin.

DRV resting high
   Regular NMOS devices in the first driver stage still conduct at mid-rail, while at -40 C the
   regular PMOS does not, so DRV rested high at every corner. A larger LVT skew leg and an
   NMOS-heavy second predriver stage give 24 to 49 mV of offset, and DRV now rests low.

Duty cycle
   The duty cycle fell to about 44% because PRE rose slowly and a transmission-gate lag was
   unbalanced. A lower first-stage trip point and matched transmission gates in front of both
   large output devices give 47.1 to 50.4%.

Series enable in the output stage
   A pull-up and pull-down enabled by series devices switched 25 to 35% slower than a plain
   inverter. Their gates are switched by transmission gates instead.

Kicks on the mode lines
   LIN and SW were kicked by about 0.35 V through the overlap capacitance of the large gates
   they control. A 1.9 pF MIM holds each line.
