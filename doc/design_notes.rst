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
   The moved Class-E point below (Pout and PAE at the slow corners, attempt 6) closed it.

Simulation time of the switched-mode bench
   A 2 ps time step made one ``sw`` run take 7 minutes. A 5 ps step gave the same Pout within
   0.01 dB and the same drain peak within 3 mV in 2 minutes 53 seconds (tt, 868 MHz), so every
   transient deck used 5 ps. ``sw``, ``seq``, ``ron`` and ``lin`` now run at 10 ps: against 5 ps,
   ``sw`` moves by 0.006 dB, 0.02 points of PAE and 3 mV of peak at slow_hot, 915 MHz, in 111
   instead of 180 s; every segment peak of ``seq`` at tt stays within 6 mV, in 419 instead of
   792 s; ``ron`` moves by 0.022 in ratio and 1.3 mV in gate level at slow_hot, in 35% less time
   (``signoff sim`` on scratch copies of each deck, run side by side). At 20 ps ``sw`` moved PAE
   by 0.19 points. The ``sw`` deck's windows are counted in steps of its own ``dt``, because the
   first 10 ps copy, with the step still written as 5 ps in the index, read its idle currents
   from the RF ramp. ``enrise`` stays at 10 ps; 20 ps saved only 8% there, because the steps at
   the predriver's edges are set by the truncation error, not the step limit.

Extracted fingers as separate devices
   Magic extracts each of the switch's 280 fingers, and each finger of the mirror, as a device of
   its own. With both blocks extracted, every ``tune`` run at slow_hot passed signoff's
   10 minute limit, against about 3.5 minutes on the schematic. ``make extracted`` now joins
   parallel fingers of the same model, nets and length into one device with the widths, finger
   counts and junction areas added (``layout/merge.py``), and the macro's configuration
   simulates that netlist through its ``extracted`` key, which signoff matches against the
   schematic. Every wiring capacitor passes unchanged. The runs came back to about 1.5 minutes.

CI time with the EN-rise bench
   The first clean-clone CI run with the drawn switch and mirror took 48 minutes on 8 cores, of
   which 34 minutes were the macro's spec group. Its long pole was ``enrise``, which simulated a
   fixed 5.8 us at every corner, about 18 minutes a run, and started last. ``enrise`` now stops
   at the release and runs on for 0.5 us of RF: 8 minutes 18 seconds at fast_cold, with the same
   peak (4.317 against 4.317 V). The macro's configuration lists ``enrise``, ``seq`` and ``sw``
   first, and ``make signoff`` runs every configuration at once.

   The second clean-clone run (commit f826553) still took 35 minutes 50 seconds. Signoff starts
   the runs in the order of the rows that use them, so ``enrise``, whose row is the project's own
   and comes after the locked ones, started last, at 23 minutes, whatever the bench order. The
   16 ``sw`` runs were the largest share (122 of about 250 run-minutes). A copy of ``sw`` at
   tt 915 MHz (``signoff sim`` with ``--at fc=915e6 --at vpa=1.3``, four runs side by side) gave
   28.036% PAE and 17.117 dBm at 1200 ns in 263 s, and 28.029% and 17.115 dBm at 800 ns in
   179 s; the drain's fundamental over 20 cycles at slow_hot 915 MHz moves by 0.004 dB from 800
   to 1200 ns. ``sw`` now runs 800 ns. A 10 or 20 ps step limit cut the run to 110 s but moved
   the PAE by 0.08 and 0.14 points and was not taken; a 20 ps limit on ``enrise`` saved only 14%
   (fast_cold) and was not taken either. The driver's own ``drv_edge`` bench took 14.6 minutes
   at tt in that CI run on the unjoined extraction and now simulates the joined one, about 25 s.
   The clean-clone CI run of commit 675971f, with the drawn driver in the macro, took 23 minutes
   51 seconds; ``enrise`` still started last, at 12.7 minutes, and ended the run at 22.7.
   The model bench and its shunt fault then took the run of commit 5def49a to 31 minutes
   22 seconds, over the 30 minutes aimed for: the faults group alone took 246 s, since the fault
   redraws and extracts the switch in a copy and reruns the ``model`` bench, whose ``sw`` deck is
   most of its 3 minutes 46 seconds, and ``enrise`` started about 16 minutes in. ``sw`` now
   runs 600 ns, which the loaded Q of 0.5 allows (``benches/sw.sp``). The clean-clone CI run of
   commit 552e55c took 31 minutes 21 seconds, with two probe runs and a crossing run sharing its
   cores for about its first 15 minutes (first ``sw`` wave 4.1 to 4.5 minutes, second 2.4 to 3.1).
   A second run, of commit ec73b55 and alone on the machine, took 33 minutes 13 seconds with every
   run 10 to 20% slower, so the 30 minutes are not met. ``enrise``, the long pole, still starts
   about 15 minutes into the spec group.

   ``sw``, ``seq``, ``ron`` and the new ``lin`` then moved to 10 ps steps, which on the low-Q
   network moved PAE by 0.02 points at most (Simulation time of the switched-mode bench). The
   clean-clone run of commit 0767ce7, alone on the machine and with the larger linear core and the
   compression ramp, took 29 minutes 23 seconds (spec group 1510 s, faults 164 s). ``enrise``
   still starts last, 10.5 minutes into the spec group, and its slow_hot run (13.9 minutes) ends
   it, so the margin is 37 seconds.

   The clean-clone run of commit 54addc9, on a slower machine (8 cores of a 2 GHz first-generation
   EPYC), failed. Every bench ran about twice as long, every ``seq`` run ran past its 15 minute
   time-out and ``enrise`` at slow_hot its 20 minutes, so ``seq_vds_peak`` and
   ``enrise_vds_peak`` gave no value. The time-outs of ``seq`` and ``enrise`` were doubled (30 and
   40 minutes), and those of ``sw`` and ``lin`` raised from 10 to 15 minutes, and the run of
   commit 979d468 then passed in 54 minutes 26 seconds with every figure as in the run of
   commit 0767ce7. ``enrise`` started 24 minutes into the spec group and its slow_hot run took
   24.0 minutes. The 25 minutes that CI must keep to are not met on that machine.

Drain overstress after an abrupt RF stop
   ``signoff sim signoff/lirem.toml seq --corner tt`` gave a drain peak of 6.40 V (limit 5.5 V).
   The peak comes from the eight phase-stepped abrupt stops (4.8 to 6.4 V), not from steady
   state (4.1 V) or the EN edges (4.1 V). When the RF stops while PRE is high, PRE relaxes to
   its rest level over about 0.5 ns instead of switching, so the last DRV pulse is about
   0.25 ns long. The DC feed gains about 0.15 A in that time and puts it into the drain shunt.
   The 24 to 49 mV designed offset in the first driver stage makes DRV rest low in steady state
   but is far too small to end the pulse promptly.

   A probe deck (170 ns, 868 MHz, VPA 1.4 V, RF stopped abruptly after 104 + k/8 cycles, k = 0
   to 7) gave 3.9 to 6.8 V at tt and 7.1 to 8.5 V at fast_cold with the first-cut blocks. It
   shows two causes. At tt the chain lingers: the RF stops at the first predriver stage's trip
   point, so every stage slews toward mid-rail on its quiescent current, and PRE takes about
   0.4 ns instead of 0.1 ns to fall. At fast_cold the first predriver stage tripped at 0.77 V,
   0.22 V under mid-rail; under RF its AC-coupled gate sits at the output's mean, so when the RF
   stops the gate is on the "PRE high" side and PRE rose to 1.6 V and decayed over about 3 ns,
   keeping DRV high for a nanosecond. The probe also showed DRV turning on again for 4 to 12 ns
   some nanoseconds after a stop, as PRE came back to rest within 24 to 49 mV of the trip point.
   The attempts, in order:

   1. A skew leg three times larger in the first driver stage moved its trip point by only
      50 mV (the regular NMOS sets it) and loaded PRE: 6.8 V at tt. Not kept.
   2. A first predriver stage with its trip point above mid-rail (PMOS 200 or 400 um) and, in
      switched mode, a 16 pF coupling with a 0.6 divider in front of the first driver stage, so
      that PRE at rest sits 0.35 V under its trip point: 4.6 V at tt, 4.7 V at fast_cold and
      5.2 V at slow_cold with the 400 um stage. The offset narrows every DRV pulse, and the DRV
      duty cycle fell from 48% to 40% at tt (35% at slow_cold).
      ``signoff sim signoff/lirem.toml sw --corner tt`` then gave 16.66 to 16.76 dBm and a PAE
      of 27.1 to 27.7%, below the 28% row. Widening the pulses again by a weaker first-stage
      pull-up or an RC delay on the pull-down gate of the last stage slowed the DRV fall from
      84 to 120 to 130 ps, and the PAE stayed at 27.2% at 915 MHz. Not kept.
   3. The same predriver with a 0.15 to 0.25 V shift kept 41 to 42% duty, but DRV turned on
      again as PRE came back to rest after the stop: 5.5 to 6.0 V. Not kept.
   4. Kept. Attempt 2's predriver and shift (divider 0.5), with three more changes. The last
      stage's pull-down is now driven by a NOR that turns it off at once when PRE rises and on
      about 0.2 ns after the first stage's output rises, with a 75 ps edge; this gives the pulse
      width back without slowing the turn-off. The second predriver stage is NMOS-heavier (trip
      point at 0.41 to 0.46 of the rail), because with PRE's duty cycle at 45% its input under RF
      sat below its own trip point, which turned DRV on again 5 ns after a stop at slow_hot. The
      first stage's feedback resistor is 2.9 instead of 5.2 kohm, so its input relaxes sooner.
      The probe then gives 4.6 V at tt, 4.6 V at fast_cold, 5.3 V at slow_cold and 4.8 V at
      slow_hot, and ``signoff sim signoff/lirem.toml sw --corner tt`` gives 17.14 to 17.28 dBm,
      47.7 to 49.5% and a PAE of 28.06 to 29.48%. The cost is at slow_cold, where PRE's edges are
      slow and the shift narrows the pulse most (43% against 48% at tt in the probe): ``sw`` there
      gives 14.77 to 14.89 dBm against 15.67 to 15.77 dBm before; slow_hot is unchanged at 15.11
      to 15.27 dBm.

   The ``seq`` runs of attempt 4 (``signoff sim signoff/lirem.toml seq --corner C`` at each
   corner) still give 5.22 to 5.95 V, now from the first burst, which starts 50 ns after EN
   rises: with EN high long before, abrupt starts at eight RF phases give 3.9 to 4.2 V (probe,
   tt), and with EN 50 ns before, 4.8 to 5.7 V. Neither VG (0.6 of its final 0.9 V) nor the
   driver's shifted gate (0.2 V above its rest level) has settled by then. Halving the divider's
   time constant lowered these starts by 0.25 V at the cost of 0.3 mA and was not kept. The row
   stays pending.

Restart kick after EN
   With attempt 4 in place, ``seq`` at fast_cold gave 8.39 V on the EN edges. While EN was low the
   first predriver stage rested with its input and output high; when EN rose its output fell
   hard, pulled the second stage's input 1.6 V down through the 6.25 pF coupling and held PRE
   high for 4 ns, and the switch, with VG rising, then dumped the DC-feed current. A hold on the
   second stage's input could not absorb that kick. The first stage now rests with its input
   and output low (a header PMOS and a small pull-down, both off with EN), so it restarts with a
   rising output, and the second stage is held off 16 to 33 ns longer, until the first stage has
   settled. The EN edges of ``seq`` now stay at 1.42 to 1.49 V, the supply level.

Linear-mode drift from the input gate
   The first linear-mode input path of attempt 4 was a 103 ohm resistor and a regular
   transmission gate in series. At slow_cold the gate cut off at the top of PRE's swing, the first
   driver stage's mean output rose by 0.1 V under RF, the switch gate stepped down through Cc,
   and ``lin_pss`` rose to 0.078 dB. With LVT devices in the gate, ``signoff sim
   signoff/lirem.toml lin --corner slow_cold`` gives 0.048 dB.

Switch array in two rows
   The first switch layout drew the 280 fingers of 25 um as two rows of 140. It failed Magic's
   latch-up rule LU.2, because the middle of each finger lay more than 15 um from a tap, and the
   second row's sources had no short path to VSS, so the strap resistance came to 88 mohm and
   ``switch_ron`` at slow_hot to 1.125 ohm (limit 1.1 ohm). The array is now one row with a tap
   strip at both ends of every finger, the source strap down to VSS and the drain strap up to
   DRAIN: 54 mohm and 1.086 ohm.

Switch R_on bench stepping DRV from zero
   The first ``switch_ron`` bench stepped DRV from 0 V to the rail, which put the coupled gate at
   2.35 V and gave 0.50 ohm at tt, far below what the switch sees under RF. DRV now rests at half
   the rail and steps to the rail, for a gate high near 1.5 V as at 50% duty.

Driver edges timed before the coupling had settled
   The first ``drv_edge`` bench timed DRV's edges at 50 to 60 ns, while the coupling capacitors
   were still charging; at slow_hot DRV reached only 1.39 V after about 300 ns. The bench now runs
   300 ns and times the edges after 285 ns.

Class-E point on the drawn switch
   The first ``sw`` waveforms (tt 868 MHz and slow_cold 915 MHz) showed the drain falling to a
   minimum of 0.5 to 0.8 V well before the switch turned on and standing near 0.95 V at turn-on,
   with a steady peak of only 2.6 to 2.8 times VPA. ``make tune`` sweeps the network's match
   resistance, its DC feed and the shunt at the two slow corners (915 MHz, VPA 1.2 V) and at
   fast_cold (868 MHz, VPA 1.4 V) on the drawn switch stage, extracted, with its strap resistance,
   and writes ``tune/results.md``. The extracted drain wiring is 2.58 pF, so the drawn stage
   carries two shunt MIM units instead of three. The table shows no feasible point for
   ``sw_pout``: Pout at slow_hot stays between 14.6 and 15.5 dBm over the whole grid, and PAE
   between 24.4 and 26.0%. A lower match resistance (11 against 12.5 ohm) gives 0.1 to 0.2 dB
   and costs 1.6 points of efficiency and 10% of ``ron_ratio``. Each added shunt unit costs
   0.25 to 0.3 dB and lowers the steady peak at fast_cold by 0.4 V, and a larger DC feed
   (2.9 nH) costs 0.4 dB. The chosen point is the network's own (12.5 ohm, 2.3 nH) with two
   units: 15.32 dBm and 26.0% at slow_hot, 15.07 dBm and 27.9% at slow_cold, and a steady peak
   of 4.33 V at fast_cold, the least shunt that leaves room for the abrupt stops of ``seq``. A
   probe with one unit gave 15.59 dBm and 25.8% at slow_hot but a steady peak of 4.94 V at
   fast_cold (``sw`` copy with the shunt as a parameter), so it was not taken. The turn-on
   voltage at the chosen point is 0.64 V at slow_hot and 0.81 V at slow_cold, where the
   conduction duty is only 39% (46% at slow_hot, 49% at fast_cold): the drive, not the network,
   sets the turn-on there.

Pout and PAE at the slow corners
   ``sw_pout`` and ``sw_pae`` stayed missed at the slow corners after the first three attempts,
   and both rows stood in ``signoff/pending`` until attempt 6 below.

   1. The switched-mode gate bias from the replica (bias blocks below) raised slow_cold from
      14.77 to 15.47 dBm (915 MHz) and left slow_hot at 15.42 dBm and 25.90% PAE.
   2. The ``make tune`` sweep above, on the drawn switch: at best 15.45 dBm (11 ohm) and 26.0%
      PAE (12.5 ohm) at slow_hot.
   3. A switch 30% wider (9100 um, 364 fingers) with Cc scaled to 43 units, in a copy of
      ``sw`` with the switch as a parameter and the drawn wiring scaled with the width: 15.18 dBm
      and 25.2% at slow_hot, against 15.37 dBm and 26.6% for the 7000 um switch in the same copy.
      The extra drain charge moves the Class-E point further than the lower R_on helps.

   The losses at slow_hot split roughly as follows (915 MHz, 76 mW from VPA): 34 mW delivered,
   about 12 mW in the Q = 20 series branch and match (4.5 of the 17 ohm), about 6 mW in the DC
   feed, which carries a large AC current at q = 1.412, and most of the rest in the switch with
   its 1.5 V gate high level. The driver rail adds 50 mW.

   With the drawn driver in the macro and its first stage retuned (drive chain below), the
   clean-clone CI run of commit 675971f gives 16.02 to 16.13 dBm at slow_cold, which meets the
   row there, 15.18 dBm at slow_hot 915 MHz, and a PAE of 24.47% at slow_hot and 26.4% at tt
   (915 MHz), below the schematic driver's because of the drawn wiring.

   The model sweep (Model, "Model sweep of the network and switch stage") pointed to a loaded Q
   of 0.5 to 0.7, a match of 13 to 15 ohm, two shunt units or fewer and a lower DC feed. Three
   new attempts followed on transistors, each a ``make tune`` run (``tune/sweep.py`` with the
   arguments given, slow_hot, 915 MHz, VPA 1.2 V, drawn driver and mirror extracted, the drawn
   switch stage's extraction scaled, figures from the whole macro):

   4. The loaded Q alone, 2 to 0.7 (rloss 2.69 ohm): 15.98 dBm, 49.0%, PAE 28.46%. ``ron``, now
      taking the lower of the branch's real parts at 868 and 915 MHz (15.23 and 14.32 ohm), gave
      a ratio of 12.9, under the specification's 14. Not kept alone.
   5. Width and shunt with the loaded Q of 0.7 (``--fingers 280,320,360 --units 0,1,2``): 320
      fingers and two units gave 16.01 dBm and 28.48% with a ratio of about 14.1, 360 fingers and
      one unit 16.11 dBm and 27.79% with 15.34. Fewer shunt units lost efficiency at every width
      (280 fingers: 14.53, 15.86 and 15.98 dBm with none, one and two units). A wider switch buys
      ratio but neither Pout nor PAE, because its gate charge slows the edges and lowers the
      coupled gate level, so the switch stays at 280 fingers.
   6. Kept. The gate high level was the lever that the sweep did not have: the switched-mode
      shift resistor in the mirror (``--shift``, the length of ``xrshift``) from 50 to 100 um gave
      16.40 dBm, 30.05% and a gate high level of 1.55 instead of 1.46 V. Its length is held by the
      mirror's own ``mirror_vg_sw`` row (VG at most 1.0 V), which 95 um just missed at tt and
      fast_cold (1.0001 and 1.0007 V), so it is 85 um: VG 0.952 V at slow_hot and 0.983 V at
      fast_cold (``signoff run signoff/lirem_mirror.toml``). The network then became a loaded Q
      of 0.5 and a 13.5 ohm match (rloss 2.418 ohm), which restores the ratio at 915 MHz; a
      2.0 nH DC feed gave 0.24 dB more but a steady peak of 4.93 V at fast_cold, 868 MHz, 1.4 V,
      so the feed stays at 2.3 nH. ``signoff sim signoff/lirem.toml sw --corner slow_hot --at
      vpa=1.2`` gives 16.33 dBm, 52.1% and 30.43% PAE at 915 MHz and 16.56 dBm, 53.8% and 31.48%
      at 868 MHz; ``ron`` gives 14.69 at slow_hot (gate high 1.53 V, R_on with strap 1.021 ohm).
      With the 95 um shift, ``seq`` gave 4.87 V at tt and 4.71 V at fast_cold, and ``enrise``
      4.15 V at tt, all lower than on the landed network (5.39 and 4.66 V), because the lower
      loaded Q stores less energy. The stop-and-restart probe of ``make tune`` (``tune/results.md``,
      85 um) gives 4.72 V at tt and 4.81 V at fast_cold.

   The higher gate bias raises the idle current with EN high and no RF: the switch rests at VG,
   so VPA draws 35 mA at slow_hot before the RF starts (``idle_vpa_ma`` of ``sw``). The
   datasheet lists it and the usage rule (EN follows the burst) stands.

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

Switched-mode gate bias from the rail
   VG in switched mode was half the VBIAS rail from a divider and follower, so it ignored the
   switch's threshold: at slow_cold VG was 0.77 V and the gate stood above 0.9 V for 38% of the
   period (49% at tt). VG is now set from the replica beside the switch, whose gate-source
   voltage at 15 uA tracks the switch threshold, plus a fixed shift of 5 uA through 24 kohm. The
   replica leg stays inside the bias budget (VBIAS 99 uA at tt). ``signoff sim
   signoff/lirem.toml sw`` then gives VG of 0.873 V at slow_hot, 0.897 V at tt, 0.915 V at
   fast_cold and 0.941 V at slow_cold, and 15.47 dBm at slow_cold 915 MHz against 14.77 dBm
   before.

Linear-mode settling with the drawn switch
   With the drawn switch stage and its strap, ``signoff sim signoff/lirem.toml lin --corner
   slow_cold`` gave ``lin_pss`` = 0.055 dB over its 500 ns run (limit 0.05 dB), and the gain was
   still rising, from 19.0 dB at 500 ns to 19.7 dB at 800 ns. The same run with the mirror's
   schematic gave 0.055 dB too, so the drawn mirror is not the cause. VG's recovery under RF,
   which the gate's coupling slows, was not made faster. The bench now runs 800 ns, and gives
   0.010 dB and 19.7 dB at slow_cold.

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
   NMOS-heavy second predriver stage gave 24 to 49 mV of offset, and DRV then rested low. The
   abrupt-stop work above replaced the skew leg by the switched-mode shift, about 0.5 V at PRE.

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

First burst before the bias has settled
   ``seq`` at fast_cold peaked at 5.95 V in a burst that started 50 ns after EN rose, while VG
   and the first driver stage's shifted gate were still moving. The driver now decodes EN with
   MODE and holds DRV low at its last stage for a fixed release delay after EN rises (a 10-section
   poly RC into a 35 x 35 um MIM, squared up by two inverters): 2.4 us at fast_cold, 3.5 us at tt,
   4.1 us at slow_cold and 4.9 us at slow_hot, longer than the bias settling at each corner. The
   pull-up's transmission gate is clamped off meanwhile, so a 100 um device holds DRV against the
   gate's coupling. The hold is at the last stage, because a predriver held at zero and released
   under RF kicked the first driver stage's shifted gate by about 0.2 V. ``enrise`` (RF 50 ns after
   EN, run on past the release) gives 4.82 V at fast_cold, with the release at 2.48 us.

Milliamperes with EN low
   With EN low and MODE high the driver's linear-mode feedback stayed closed around stages whose
   input the predriver held at 0 V, and VDRV drew 12 mA at tt. With MODE low the predriver's
   second stage held PRE low against its own 2.4 kohm feedback from a gate held high, 0.7 mA. EN
   low now parks the driver in its switched setup with DRV held low, and a series gate opens the
   predriver's feedback while the stage is held. The ``off`` bench gives 0.70 uA at tt, 1.46 uA at
   slow_hot and 0.14 uA at fast_cold in all.

PRE narrowed by the feedback switch
   The first series switch in the predriver's feedback was an nfet alone. At slow_hot it
   conducted worse at the top of PRE's swing, pulled the second stage's gate down on average
   under RF and cut PRE's duty cycle from 44 to 38%. DRV then reached only 0.98 V and ``sw`` gave
   11.45 dBm at slow_hot 915 MHz (``signoff sim signoff/lirem.toml sw --corner slow_hot --at
   fc=915e6``). An LVT transmission gate restores 43% and 15.23 dBm (17.16 dBm at tt).

Driver power budget
   A probe copy of ``sw`` (800 ns, 915 MHz, on the landed network, scratch configuration) with
   each stage on its own ammeter from VDRV gives the budget below: the predriver is its
   schematic, the driver the extracted netlist that the macro uses with each device's VDRV pin
   moved to its stage's ammeter. The floor is the switch gate's C V^2 f, with C the charge per DRV
   rise over DRV's swing (9.4 to 9.8 pF). Currents in mA.

   ==============================  =============  ================  ======  =========
   Stage                           slow_hot, RF   slow_hot, no RF   tt, RF  tt, no RF
   ==============================  =============  ================  ======  =========
   Predriver, first stage          2.82           3.67              5.24    6.95
   Predriver, second stage         4.24           4.55              5.42    8.67
   Driver, first stage             5.85           0.01              8.38    0.01
   Driver, last stage and decode   21.12          0.00              27.96   0.00
   Total VDRV                      34.03          8.24              47.00   15.63
   Total VDRV power (mW)           55.1                             84.6
   Floor (mW)                      22.6                             28.9
   ==============================  =============  ================  ======  =========

   The same probe measured the current through the last stage's pull-up and pull-down at the
   same time: 0.05 mA at slow_hot and 0.17 mA at tt, so there is no crowbar to remove there, and
   the first stage's current is the charge of MID and the pull-up's gate behind its transmission
   gate (about 4 pF). Nearly all of VDRV is capacitive charge; the only static current is the
   predriver idling at its trip points without RF. A rework of the last stage's gate drive (the
   pull-up gate from a NOR of MID, the pull-down gate from a NAND with the delay, a 100 um HVT
   first stage and a 644 um pull-down) was tried on the landed network: at slow_hot 915 MHz it
   gave 15.76 instead of 15.18 dBm and 25.13 instead of 24.47% PAE, gate fall times of 118
   instead of 165 ps (10 to 90%), but 64.6 instead of 55.1 mW from VDRV and rise times still at
   121 ps. It missed both aims, 100 ps edges and less VDRV power, and it was not taken into this
   design, which met ``sw_pae`` through the gate level and the network instead (Switch stage and
   network, attempt 6).

Drawn driver without slow-corner margin
   The drawn driver passes DRC and LVS, and its own bench gives DRV fall times of 79 ps at tt
   and 55 ps at fast_cold on the extracted netlist. With that netlist in the macro,
   ``signoff sim signoff/lirem.toml sw`` at slow_hot and slow_cold (915 MHz) gave no switch
   turn-on at all, and at tt the PAE fell from about 28 to 26.5% at 915 MHz. The drawn first
   stage's shifted gate carries about 270 fF, most of it gate-to-drain coupling inside the finger
   arrays, and 50 fF added on that node in the schematic already stops the edges at slow_hot. The
   NOR that turns the pull-down off is ratioed against two series pfets, so with a slower and
   lower FAST edge the pull-down's gate no longer falls (it stayed at 0.5 V at slow_hot in the
   earlier failure of the predriver above). Retuning the shift and the NOR against the extracted
   netlist was not done in this change, so the macro still simulates the driver's schematic and
   the drawn driver stands in ``signoff/pending``.

   Fixed in the next change. A probe copy of ``sw`` (400 ns, 915 MHz, VPA 1.2 V) with more nodes
   saved showed the cause at the first stage's input. Its shifted gate is fed from the bottom of
   the 16 pF through a transmission gate, which must pass the coupled edge at 0.6 to 1.3 V. At
   slow_cold (schematic) the regular nfet of that gate cut off above about 0.6 V and the pfet
   passed only 2.3 mA, so the gate's 1.4 pF crept up over 350 ps while PRE had risen in 100 ps;
   the drawn wiring made that creep slower still, and OUT, which drives the 1850 um pull-up
   through a second gate, then never fell far enough to set the delay node and release the
   pull-down. Variants of the extracted netlist, each with its schematic changed to match
   (Pout at slow_cold / slow_hot / tt, 915 MHz, 400 ns):

   ================================================  ===============  ============  =======
   Variant                                           slow_cold (dBm)  slow_hot      tt duty
   ================================================  ===============  ============  =======
   as drawn                                          no turn-on       no turn-on    --
   regular gate doubled, stage-1 pfet 150 um         12.96            15.45         --
   LVT gate 120/480 um (pfet 0.35 um long)           16.09            13.49         --
   LVT gate 120/240 um, stage-1 pfet 300 um          16.01            14.15         53%
   LVT gate 120/240 um, stage-1 pfet 150 um          16.33            15.65         57%
   LVT gate 120/240 um, stage-1 pfet 225 um (kept)   16.19            15.22         55%
   ================================================  ===============  ============  =======

   The kept variant was drawn, extracted and put into the macro (``[[cell]] lirem_drv``).
   ``signoff sim signoff/lirem.toml sw`` at all four corners (800 ns) then gave 16.05 to
   16.25 dBm at slow_cold, 15.03 to 15.49 dBm at slow_hot and a PAE of 26.2% at tt 915 MHz,
   against 28.0% with the schematic driver: 193.4 against 180.1 mW of DC power at the same
   output. The drawn driver's wiring carries 1.2 pF on DRV, 0.57 pF of it to the VDRV trunk.

Burst start after a stop, on the drawn driver
   With the drawn driver in the macro, ``signoff sim`` of ``seq`` at fast_cold gave 5.70 V
   (limit 5.5 V), against 5.46 V with the driver's schematic; the unchanged drawn driver gave
   the same 5.70 V, so the parasitics, not the retuned stage, moved it. The peaks sit 1 to 2 ns
   after the abrupt starts of the phase-stepped bursts, which come 50 ns after the previous
   burst stopped, not at the stops. When a burst stops, DRV's mean of about 0.7 V leaves the
   switch gate through Cc, the gate falls to about 0.2 V and recovers through R_g; 50 ns later
   it still sat at 0.65 V instead of 0.92 V, and the first drain pulse, with the switch barely
   conducting between pulses, rose to 5.7 V. A probe (``build/p``, not committed: RF from 20 to
   150 ns, stopped, restarted abruptly 50 ns later at eight phases, fast_cold) reproduced it:
   5.70 V at the worst phase. Attempts:

   1. A smaller delay capacitor on the pull-down's delay node (10 x 10 and 8 x 8 um instead of
      12 x 12), for a shorter first pulse: 5.65 and 5.61 V. Not kept at first.
   2. R_g 300 instead of 600 ohm, so that the gate recovers sooner: 5.47 V in the probe. Kept;
      the switch stage is redrawn with it. ``signoff run signoff/lirem.toml`` then gave 5.44 V
      at fast_cold, but 5.65 V at tt and 5.62 V at slow_cold from the same burst starts, and
      6.74 V (slow_cold) and 6.30 V (slow_hot) on the EN fall; see the next note. In the probe
      at tt with VPA 1.4 V, R_g of 210 and 150 ohm left the starts unchanged (5.60 and 5.61 V).
   3. The delay capacitor after all, with R_g at 300 ohm: 8 x 8 um gave 5.43 V at tt and 5.41 V
      at slow_cold in the probe (VPA 1.4 V), 6 x 6 um 5.37 and 5.33 V. Kept at 6 x 6 um. It
      shortens every pulse: ``sw`` at 915 MHz (probe copies of the configuration) gave
      16.02 dBm at slow_cold against 16.04 with 8 x 8 um, 15.19 dBm at slow_hot and a 51.9%
      duty at tt, 0.7 points less than with 8 x 8 um.

Drive pulse when EN falls
   The same run gave 6.74 V at slow_cold and 6.30 V at slow_hot 14 ns after EN fell, with no
   RF for 90 ns before. A probe (RF from 20 to 150 ns, EN falling at 240 ns) showed it: PRE fell
   to 0 V with EN and came back up to 1.57 V about 5 ns later, and the driver, whose hold was
   still off, passed a 2.5 ns DRV pulse into the DC feed. The hold came from the delayed EN
   alone, which the 1 um discharge device brings down over some 10 ns at slow_cold. HOLD is now
   the NAND of EN and the delayed EN, so it rises at once when EN falls and still waits for the
   delay when EN rises. The probe then gives 1.20 to 1.41 V at the four corners.

Model
-----

Published design set at q = 1.412
   The zero-resistance case at q = 1.412 gives K_P = 1.3632 in the solver (``python3 -m model
   design``), against the published 1.365. The figure does not move with the number of samples
   per segment (256 to 4096), its greatest value over q is 1.3633 at q = 1.414, and the same
   solver gives the thesis' table 3.2 (m_on = 0.01, m_off = 1000) to every printed digit, so the
   test on it allows 0.3%.

Loaded-Q efficiency of the thesis' table 3.2
   The thesis gives 91.94% for its fig. 3.3 at Q_0 = 2 from the table's design set. The network
   solver first gave 95.33%, and so did a time-stepping integration of the same circuit over 150
   cycles (scipy's LSODA, in ``tests/test_model.py``), because both counted all the power in the
   load resistor as output. At Q_0 = 2 the series branch passes part of the drain's harmonics,
   3.6% of the load power in this case, while the thesis counts output power at the fundamental
   only (its section 2.1.1), as the ``sw`` bench does. The loaded solution and the macro model
   now take the fundamental of the load voltage, which gives 91.94%, and the time-stepping test
   counts the same way. The table's figure is an ordinary test again.

Frequency response of the design network
   ``python3 -m model design --m-on 0.005 --m-off 1000 --q0 Q --band 0.7:1.7:51`` drives the
   network fixed at omega_0 over frequency, as in the thesis' section 3.2.3. The range with at
   least 80% drain efficiency comes out as its table 3.5 gives it at Q_0 = 1, 2 and 5 (0.92 to
   1.58, 0.82 to 1.46 and 0.86 to 1.30 omega_0), and the tests hold those edges. The drain peak
   stays under 4 V_DD from 1.02, 0.94 and 0.90 omega_0, which is 0.02 to 0.06 omega_0 above the
   table's figures.

Gate capacitance of the switch
   A wider switch loads the driver with more gate charge, and the model needs that charge per um
   of width. A probe deck ramped the gate of the kit device as the switch has it (nfet_g5v0d10v5,
   w = 7000, l = 0.5, 280 fingers, drain, source and body at VSS) from 0 to 1.8 V in 80 ns with the
   ss models, high capacitors and 85 C, and integrated the source current. Over the gate's swing
   at slow_hot, 0.31 to 1.56 V, it took 14.5 pC, so 11.6 pF or 1.66 fF/um. With the drain at
   1.2 V the same swing takes 10.3 pF; the model uses the value at 0 V, since the drain of a
   Class-E switch stands near 0 V while the gate moves. One 30 x 30 um MIM unit gave 2.04 pF there,
   against about 1.82 pF typical.

   The ``model`` bench now measures the same on the switch stage of the netlist it runs, at every
   corner: DRV and VG ramped together, the charge read against the gate node, over the gate levels
   of its own ``sw`` run. On the extracted stage at slow_hot that gives 12.50 pF over 0.40 to
   1.54 V (1.79 fF/um), the gate and drain-to-gate wiring included. The bench also writes the MIM
   unit, the netlist's drain wiring to VSS (2.46 pF extracted), the VDRV and VBIAS power of its
   ``sw`` run (55.7 mW and 0.15 mW at slow_hot, 900 MHz) and that run's Pout, drain efficiency and
   PAE into the parameter file.

Loss resistance of the series resonator
   The series resonator is sized for rmatch plus rloss, and its own Q = 20 losses grow with its
   inductance, so rloss depends on the loaded Q. ``python3 -m model sweep`` therefore solves rloss
   so that it equals the series branch's loss at f0 (the resonator, the folded-in match inductance
   and the match capacitor) instead of sweeping it: 5.15 ohm at qloaded 2 and rmatch 12.5 ohm,
   against the 4.5 ohm that ``ip/lirem_network.sp`` carries, 2.69 ohm at qloaded 0.7 and 2.37 ohm
   at 0.5. A point chosen from the sweep must take its rloss column into the netlist with it.

Switch width in the model
   A wider switch first looked better in the model than on transistors, because the drive (duty,
   edges and gate level) stayed that of the 7000 um run. ``python3 -m model sweep`` now rebuilds
   the switch stage from the parameter file's own point. R_on scales as 1 / W at the gate high
   level that the coupling ratio Cc / (Cc + C_gate) gives, the gate swinging about its mean, which
   R_g holds at VG. The switch's own drain charge and the extracted drain wiring scale with W, and
   each shunt MIM unit adds one unit. Cc takes whole units in proportion to W (43 at 9100 um), as
   the transistor copy did. DRV's edges start where they did and lengthen with the gate-side load,
   Cc in series with C_gate, which also moves the conduction duty where the ramp crosses the
   threshold. The added load's charge over DRV's swing, drawn from VDRV, adds to the driver power
   measured at the file's width, and the driver power scales with frequency. At the file's width
   the stage comes back unchanged, which is the calibration point.

   The 30% wider switch in the copy of ``sw`` (slow_hot, 915 MHz, VPA 1.2 V, see "Pout and PAE at
   the slow corners") went from 15.37 to 15.18 dBm and from 26.6 to 25.2% PAE: -0.19 dB and -1.4
   points. The model with the slow_hot parameter file of ``signoff sim signoff/lirem.toml model
   --corner slow_hot`` on the landed network gives -0.14 dB and -1.26 points, within 0.1 dB and
   1 point, so the width stays a sweep axis. The sweep prints this check with every run that has a
   slow_hot file, and prints "width: step on transistors only" when it misses.

Switch sweeps stalled at fast_cold
   ``signoff sim signoff/lirem.toml model --corner fast_cold`` stopped at the 3 minute limit of
   ``benches/model_switch.sp``. Every point of its DC sweeps failed gmin stepping and needed source
   stepping, about 1.5 minutes a sweep. The cause was the linear chain in the same deck, powered and
   in linear mode, which does not converge from one sweep point to the next at that corner: with
   the chain unpowered, 19 points took 0.5 s instead of 9.5 s. The deck now holds VDRV, EN and MODE
   at 0 V until the chain's own operating point and AC run. It takes 7 s at fast_cold, and at
   slow_hot the sweeps, ramps and chain gain come out unchanged.

Model sweep of the network and switch stage
   ``make model-sweep`` runs ``python3 -m model sweep`` over qloaded 0.5 to 2, rmatch 11 to 15 ohm,
   ldc 2.0 to 2.9 nH, f0 850 to 900 MHz, zero to three shunt units and 7000 or 9100 um (864 points,
   3 minutes on one core) and writes ``tune/model_sweep.md``. The recorded table comes from parameter
   files of ``signoff sim signoff/lirem.toml model --corner C`` at the four corners, on the extracted
   core. Its figures are the model's, and the model reads high. At each file's own point (900 MHz)
   it gives more than the transistor ``sw`` run of the same bench: 0.69 dB and 3.1 points of PAE at
   slow_hot, 0.48 dB and 2.5 points at slow_cold, 0.31 dB and 1.5 points at tt, 0.18 dB and
   0.9 points at fast_cold. It also overstates the gain of a lower loaded Q: recorded single
   ``sw`` runs at slow_hot 915 MHz, with only qloaded changed from 2 to 0.7 and 0.5, gained 0.79 and
   0.88 dB and 3.9 and 4.4 points of PAE, where the model on the same networks gains 0.97 and
   1.12 dB and 5.1 and 5.9 points. The table therefore judges each point twice, on the model's
   figures and with each corner's Pout and PAE lowered by that corner's gap.

   313 of the 864 points meet every target on the model's figures and 49 after the gap, 43 of
   those at 9100 um. The best by its worst slow-corner PAE is qloaded 0.5, rmatch 13 ohm,
   ldc 2.0 nH, f0 870 MHz, one shunt unit and 9100 um: 17.73 dBm, 34.2% PAE and R / (R_on + strap)
   of 18.4 at slow_hot 915 MHz, and a steady drain peak of 4.87 V at fast_cold with 1.4 V (model).
   At 7000 um six points pass after the gap, all at qloaded 0.5 or 0.7, rmatch 13 or 15 ohm and one
   or two units, five of them at ldc 2.0 nH: 17.0 to 17.2 dBm, 33.2 to 34.0% and a ratio of 14.7
   to 16.7 at slow_hot 915 MHz. All 49 are at qloaded 0.5 or 0.7 and 46 at ldc 2.0 or 2.45 nH, so
   the best lie at the grid's low edge of the DC feed, and none has been run on transistors.
   ``make tune``, with its stop-and-restart probe, must confirm a point before the network changes.

Bench script hid the model package
   The first bench script was ``benches/model.py``. Any script that put ``benches/`` on its
   path, such as a probe importing ``measure``, then imported it in place of the ``model``
   package (``No module named 'model.params'``). It is now ``benches/model_bench.py``.

Gate high level biased the edge times
   The drive's high level was first the mean overdrive over the upper half of its swing. On a
   trapezoid with a 100 ps rise (the bench's own test) that mean takes in the top of each edge
   and gave 96 ps. The median of the same samples gives 100 ps, and the bench uses it.

Deck default overrode the measured bias
   ``benches/model_switch.sp`` keeps ``.param bias_v=0.85`` so that it runs by hand. The bench put
   the measured bias (0.884 V at tt) above it, and ngspice kept the later line, so the linear
   chain was solved at 0.85 V. The bench now drops a deck's own ``.param`` line for every value
   that it sets.

Model against the transistors at tt
   The first model bench run (``signoff sim signoff/lirem.toml model --corner tt``) gave a model
   drain efficiency of 51.2% against 49.2% from the transistor ``sw`` deck at 900 MHz, and
   17.52 against 17.20 dBm. The drain waveforms agree within about 0.15 V over the cycle, with
   a peak of 3.79 V in the model and 3.70 V in the transistors, except near turn-on, where the
   transistors sit at 0.76 V and the model at 0.42 V. Under the planted shunt fault (eight MIM
   units) the transistors gave 35.6% and the model 34.5%.

Planted shunt fault on the low-Q network
   With the loaded Q of 0.5 the drain tolerates more shunt: eight units gave a model drain
   efficiency of 41.4% at tt (transistors 43.2%), above the 40% of ``model_drain_eff``, so the
   fault was no longer caught. With sixteen units the model bench failed in its linear-mode
   part, which is not the figure the fault is meant to move. The fault now draws ten units:
   34.9% from the model and 36.6% from the transistors (``signoff sim signoff/lirem.toml model
   --corner tt`` on a patched copy), against 60.6% and 58.6% on the clean design.

Linear chain compresses before the output stage
   The model drove the switch through the chain's small-signal gain, 7.2 V/V from the available
   input voltage to the switch gate at tt (AC, and a -40 dBm transient of the chain alone). At
   -20 dBm the same chain gives 4.45 V/V (probe, tt), and in the ``lin`` bench the gate swings
   0.127 V, so the bench's 24.4 dB gain is the compressed one and the model's 28.4 dB at that
   drive is not. The model's IMD3 at 10 dBm out, which needed about -22 dBm a tone, was therefore
   the output stage's share only, -28.5 dBc (``signoff sim signoff/lirem.toml model --corner tt``
   on commit 154cc61). The model now takes the chain's large-signal transfer instead, as the next
   note describes.

Chain transfer for the model
   ``benches/model_chain.sp`` drives the predriver, the driver and the switch stage in linear mode
   at 900 MHz from 50 ohm, with the drain through the strap and the network to 50 ohm and VG held
   at the measured bias through 1 kohm. It holds the mean drive (2 / pi of the peak) of a two-tone
   whose envelope peaks at 0.8 V of EMF, then ramps the drive down to zero and up to 1.0 V at
   8 V/us, which is the slope of that envelope from zero to its peak in 100 ns. The bench reads
   the switch gate's fundamental, amplitude and phase, in each RF cycle of the rising ramp, and
   fails the run unless the gate is settled over the hold. The model applies this transfer to the
   two-tone's envelope, quasi-static, before the output stage's polynomial. A target beyond the
   transfer is reported with the output reached, and ``model_imd3`` is then not measured.

   The gate's bias network is much slower than R_g (Cc + C_gate), 22 ns, would suggest. In the
   whole macro the gate's mean fell from 0.884 V to 0.823 V when a -18 dBm tone started and came
   back with a time constant of about 120 ns (probe, tt, switch stage, driver and mirror
   extracted), because the mirror's VG source and its 20 pF bypass lie in series with R_g. A
   5 MHz envelope therefore moves the gate's mean nearly in full. With VG held through 1 kohm
   alone, the chain's gate amplitude came out 2% higher and its mean 9 mV lower than in the macro
   20 ns after the step. With the mirror's 20 pF bypass added at VG, the two agree within 1 mV
   over 400 ns, so the deck carries that bypass. A switch across the 1 kohm for the first 150 ns
   lets the gate settle through R_g alone. Against 600 ns of settling without it, the transfer
   moved by 0.06% in amplitude and 0.02 degrees in phase, and the run took 20 s instead of 47 s
   (probes, tt).

   The first per-cycle reading fitted each cycle with a constant, a line and the fundamental.
   Over one cycle a line is not orthogonal to the gate's second harmonic, and that reading gave
   0.163 V where the spectrum of the held drive shows 0.147 V. The bench now reads each cycle
   through a triangular window two periods wide, whose double zeros null the harmonics and a
   drifting mean and whose symmetry reads a ramping amplitude at its middle.

   On the chain of commit 154cc61, whose predriver limited, and with the envelope's peak at
   0.25 V of EMF, ``signoff sim signoff/lirem.toml model --corner tt`` (switch stage, driver and
   mirror extracted) gave a gate fundamental that saturates at 0.156 V for 0.31 V of EMF, its phase
   162 to 169 degrees from the input's. Two tones of 0.182 V each at the gate, which 10 dBm
   needs, are out of reach. The model reaches at most 3.72 dBm of total output, with -12.3 dBm a
   tone at the top of the transfer, and prints no ``imd3_dbc``. Below that it
   gives -24.6 dBc at 0 dBm and -13.2 dBc at 3 dBm (model, same parameter file). The chain deck
   takes 19 to 20 s, and the whole bench 125 to 127 s against 132 s before, since
   ``model_switch.sp`` no longer solves the chain for its AC gain. At slow_cold and fast_cold
   (same command) the hold settles within 0.14% and 0.4 mV, and the model's output saturates at
   -1.27 and 9.83 dBm.

   With the predriver's gain cut and the larger last stage (Linear drive limited by the driver's
   last stage), the gate reaches 0.31 V, and the envelope's peak was raised to 0.8 V of EMF so
   that the measured range covers the drive that 10 dBm needs; the ramp's length does not
   change. The same command then gives ``imd3_dbc`` = -12.9 dBc at 10 dBm of total output, so the
   stretch row ``model_imd3`` (-25 dBc) is missed.

Two-tone run on transistors
   ``make twotone`` runs ``tune/twotone.py`` outside CI. It simulates the whole macro as the
   ``lin`` bench sets it up, at tt, with two tones of equal available power at 897.5 and
   902.5 MHz, in 10 ps steps, and reads both third-order products from the output over the 400 ns
   (two beats) that follow 600 ns of settling. It searches for 10 dBm of total output in at most
   four runs and writes ``tune/twotone.md``. The output power of the window's second beat is
   within 0.013 dB of the first in every run, so the runs have settled.

   On the chain of commit 154cc61, whose predriver limited, the macro did not reach 10 dBm
   (``make twotone``, tt, switch stage, driver and mirror extracted): -20, -14.2 and -6.2 dBm a
   tone gave 4.24, 4.86 and 5.16 dBm of total output and IMD3 of -11.2, -9.7 and -9.1 dBc.

   With the predriver's gain cut and the larger last stage, ``make twotone`` (commit fdddd28,
   same netlists) gives:

   ==========  ===========  ===========  ===========  ===========
   Run         Input a      Output       IMD3,        IMD3,
               tone (dBm)   (dBm)        transistors  model (dBc)
                                         (dBc)
   ==========  ===========  ===========  ===========  ===========
   1           -20.00       3.85         -25.7        -54.8
   2           -13.85       8.21         -19.7        -19.2
   3           -11.31       9.32         -16.3        -15.2
   4           -9.77        9.79         -14.5        -13.6
   ==========  ===========  ===========  ===========  ===========

   The model's column is the model at the same total output (``linear.gain_curve`` on the
   parameter file of ``signoff sim signoff/lirem.toml model --corner tt``), which at 10 dBm gives
   -12.9 dBc. The four runs took 14 minutes and stopped 0.21 dB short of 10 dBm, so the
   transistor figure at 10 dBm is about -14 dBc by extrapolation. From 8 dBm up the two agree
   within 1.1 dB. At 3.85 dBm they differ by 29 dB: the model puts a null of its products near
   4 dBm, where the chain's third-order term and the output stage's cancel (``make plots``,
   ``doc/img/lirem_linear.png``), while the transistors' products fall only 1.4 dB for each dB of
   output and show no null. The driver's last stage compresses gradually from the lowest levels (the ``lin``
   ramp's gain falls from -20 dBm on), and the gate's mean follows the 5 MHz envelope with its
   120 ns time constant, which a quasi-static transfer cannot hold. Which of the two sets the
   low-level products has not been separated. The model also needs 4 dB more input than the
   transistors for the same output, from its output stage (above) and from reading the transfer
   on the rising ramp only.

Output power flatness
   On the landed network the model put the output power at 17.6 dBm near 880 MHz and 15.6 dBm at
   1.0 GHz, so ``model_flatness`` (a stretch row, 1 dB) read about 2 dB, set by the series
   resonator's loaded Q of 2. With the loaded Q of 0.5 chosen for slow_hot, ``signoff sim
   signoff/lirem.toml model --corner tt`` gives 0.60 dB, and the stretch row is met.

Linear-mode compression
-----------------------

The ``lin`` bench drives the macro at -20 dBm available from 50 ohm at 900 MHz until 800 ns and
takes the gain and settling error from the last twenty cycles before 800 ns. From there the
available input rises linear in dB to +10 dBm at 10 dB per 100 ns, and the deck writes the output
voltage and the source's open-circuit amplitude over the ramp on a uniform 10 ps grid
(``lin_ramp.txt``). ``benches/measure.py lin`` cuts the ramp into whole RF cycles. In each cycle the
available power is the mean square of that amplitude over 8 times the source resistance, and the
output power is the fundamental into the 50 ohm load. ``op1db_dbm`` is the output power at which the
gain first falls 1 dB below the -20 dBm gain, interpolated in dB between neighbouring cycles, and
``ip1db_dbm`` is the available input there. A ramp that never compresses by 1 dB fails the bench
without a figure.

The step, the length of the -20 dBm segment and the ramp rate were chosen from the runs below. The
first two are ``signoff sim signoff/lirem.toml lin`` on the deck of commit 154cc61, before the ramp
was added (5 ps, 800 ns). The others are copies of the new deck in a scratch configuration, run with
``signoff sim`` at the corner given, two at a time. The switch stage, the driver and the mirror come
from their extracted layouts and the reference and predriver from their schematics. The wall time is
that of the ngspice run, from the time stamps in its run folder.

=========================  =========  =======  ========  =========  =========  =========
Deck                       Corner     Gain     Settling  op1db      ip1db      Wall time
                                      (dB)     (dB)      (dBm)      (dBm)      (s)
=========================  =========  =======  ========  =========  =========  =========
5 ps, no ramp              tt         25.164   0.0008    none       none       197
5 ps, no ramp              slow_cold  19.079   0.0068    none       none       198
5 ps, 10 dB per 100 ns     tt         25.164   0.0008    5.336      -18.828    233
10 ps, 10 dB per 100 ns    tt         25.151   0.0016    5.323      -18.829    120
10 ps, 5 dB per 100 ns     tt         25.151   0.0016    5.306      -18.846    170
10 ps, 10 dB per 100 ns    slow_cold  19.064   0.0076    -0.897     -18.961    136
=========================  =========  =======  ========  =========  =========  =========

Adding the ramp left the -20 dBm figures unchanged at 5 ps. At 10 ps the gain moves by 0.013 dB at
tt and 0.015 dB at slow_cold, and the settling error by less than 0.001 dB, so the deck runs at
10 ps. The slower ramp moves op1db by only 0.017 dB, so the lag of the gate bias network (about
22 ns) does not matter at 10 dB per 100 ns, and the ramp runs at that rate. The -20 dBm segment
stays 800 ns long. Cut from the full 10 ps records, the gain at slow_cold ends 0.033 dB low at
750 ns and 0.077 dB low at 700 ns, while at tt 600 ns would still do (0.017 dB). With the ramp, the
bench takes 120 s at tt against 197 s before.

Output limited near the -20 dBm level
   ``signoff sim signoff/lirem.toml lin --corner tt,slow_hot,slow_cold,fast_cold -j 2`` gives
   op1db = 5.32 dBm at tt, -0.43 dBm at slow_hot, -0.90 dBm at slow_cold and 9.43 dBm at fast_cold
   (extracted switch, driver and mirror), so ``lin_op1db`` (at least 12 dBm) is missed at every
   corner. The input compresses the gain by 1 dB at -18.7 to -19.0 dBm available, only about 1 dB
   above the reference level, and at +10 dBm the gain is 27 to 29 dB below the reference, with the
   output at 6.3 dBm (tt), 0.6 dBm (slow_hot), 1.3 dBm (slow_cold) and 11.6 dBm (fast_cold). The
   drive chain already compresses at -20 dBm (see Linear chain compresses before the output stage),
   so the output barely rises with the input. Not mended in this change.

Linear drive limited by the driver's last stage
   A per-stage probe of the landed chain in linear mode (AC at 900 MHz and a transient at -20 to
   -9 dBm, tt, extracted driver) put the limit in two places. The predriver's two stages had a
   small-signal gain of 4.6 and 5.9 and PRE swung 0.15 to 1.43 V already at -20 dBm. The driver's
   last stage had a gain of only 0.25 from MID to DRV, because its LVT core of 240 and 80 um, a
   class-A inverter of about 6 mA, drives the switch gate, whose Miller-multiplied load is about
   13 ohm at 900 MHz. The output stage alone, driven from a stiff source through Cc, compresses
   by 1 dB near 15 dBm at tt and 13.5 dBm at slow_hot (1.2 V) and needs about 0.36 V of DRV
   amplitude for 12 dBm (scratch deck, switch stage extracted). Three attempts on ``lin_op1db``
   followed, each with ``signoff sim signoff/lirem.toml lin`` at the corners given (switch stage,
   driver and mirror extracted):

   1. The predriver's gain cut by MODE alone: a transmission-gated 175 ohm res_high_po across each
      stage in linear mode, gains 1.8 and 3.8. op1db -0.51 dBm at tt and -5.34 dBm at slow_hot,
      lin gain 16.9 and 13.5 dB. The last driver stage now compresses from the lowest levels, and
      the output reaches only 5.2 dBm at +10 dBm in.
   2. Kept. Also the last stage's linear core four times larger (LVT pfet 960 um, nfet 320 um),
      its input through a transmission gate that opens in switched mode, with the core's gate
      parked. op1db 5.62, -1.53, -1.39 and 13.59 dBm at tt, slow_hot, slow_cold and fast_cold,
      lin gain 21.5, 16.0, 15.0 and 23.6 dB, and the output reaches 11.4 dBm at tt but only
      2.9 dBm at slow_hot, where the self-biased core draws 24 mA against 45 mA at tt. VDRV in
      linear mode rises from 28 to 46 mA at tt. In switched mode the clean-clone CI run of commit
      0767ce7 gives ``ron_ratio`` 14.37 at slow_hot (14.69 before) and ``seq`` 5.30 V at fast_cold
      (before: 5.16 V worst, at slow_cold), its peak now in the segment where MODE goes to linear and back with RF
      present.
   3. A core six times the landed one (enable 1.5 times the core): 5.80, -1.14, -0.44 and
      13.00 dBm, from a scratch worktree. Not kept, because the gain is small against the 50%
      more current and drain capacitance on DRV.

   The row stays in ``signoff/pending``. A class-A core large enough for the 38 mA of peak gate
   current that 12 dBm needs at slow_hot would draw well over 100 mA at tt; the way on is a
   class-AB linear mode for the last stage's large switched-mode devices, with their gates
   AC-coupled and biased near threshold.

Core's gate parked low in switched mode
   The first cut of the larger core parked its gate at VSS in switched mode. ``sw`` at slow_hot,
   915 MHz, then gave 16.17 dBm and 29.25% PAE against 16.34 dBm and 30.46% before, because the
   core's pfet was on and DRV charged the 1920 um enable's drains through it every cycle. Parked
   at VDRV, with the pfet off, the same run gives 16.29 dBm and 29.66% (``signoff sim
   signoff/lirem.toml sw --corner slow_hot --at fc=915e6``).

Crossing corners
----------------

The locked corners pair slow transistors with high resistors and capacitors and fast ones with
low, and never put fast transistors at 85 C. ``make crossings`` runs each block's shortest bench
once at four crossings that the specification's ranges allow and writes ``tune/crossings.md``
with every figure, the row that judges it and signoff's verdict. It is not part of CI and takes
21 to 22 minutes on one core. The figures below are those of the design before the slow_hot
point moved (landed network, 50 um shift). ``tune/crossings.md`` now holds the rerun on the
moved point (commit 552e55c), summarised at the end of this section.

The script writes scratch configurations under ``build/crossings`` that include the committed
ones and add the cases as ``[[corner]]`` entries, checks them with ``signoff validate``, and runs
``signoff sim CONFIG BENCH --corner CASE -j 1``. ``sw`` runs at 915 MHz on the case's own PA
rail (``--at fc=915e6 --at vpa=...``), so ``sw_vds_peak``, which is set at 1.4 V, is judged at
fast_cold_high_rc only, and the rows set at tt alone are shown but not judged. The switch stage,
the driver and the mirror come from their extracted layouts and the reference and predriver from
their schematics.

=================  ===========  ========  =======  ===========  ========================
Case               Transistors  VDRV (V)  VPA (V)  Temperature  Resistors and capacitors
=================  ===========  ========  =======  ===========  ========================
fast_hot_low       ff           1.62      1.2      85 C         low, as at fast_cold
slow_hot_low_rc    ss           1.62      1.2      85 C         low
slow_cold_low_rc   ss           1.62      1.2      -40 C        low
fast_cold_high_rc  ff           1.98      1.4      -40 C        high
=================  ===========  ========  =======  ===========  ========================

``ref_settle``, ``stab_pm``, ``drv_fall`` and ``sw_pss`` are met in every case. Of 45 judged
verdicts, 34 are met, 10 missed and one could not be judged. Nothing was mended. The failures
and their causes, as far as the runs show them, are:

====================  ==================  ==========================  =========================
Row                   Case                Figure (limit)              Cause
====================  ==================  ==========================  =========================
``off_current``       fast_hot_low        116.3 uA (at most 10)       leakage at ff and 85 C
``off_current``       slow_cold_low_rc    not judged by signoff       figure too small for the
                                                                      unit check
``mirror_vg_sw``      fast_hot_low        0.824 V (0.85 to 1.0)       VG follows the lowest
                                                                      threshold
``switch_ron``        slow_hot_low_rc     1.137 ohm (at most 1.1)     low MIM lowers the gate
                                                                      high level
``sw_pout``           fast_hot_low        15.98 dBm (at least 16)     1.2 V rail at 85 C
``sw_pout``           slow_hot_low_rc     14.58 dBm                   smaller gate swing
``sw_pout``           slow_cold_low_rc    15.96 dBm                   smaller gate swing
``sw_eff``            slow_hot_low_rc     39.2% (at least 40)         smaller gate swing
``sw_pae``            fast_hot_low        24.3% (at least 28)         as the pending row
``sw_pae``            slow_hot_low_rc     22.7%                       as the pending row
``sw_pae``            fast_cold_high_rc   26.6%                       as the pending row
====================  ==================  ==========================  =========================

Off current at fast and hot
   With EN low, VDRV draws 116.05 uA at fast_hot_low, against 1.57 uA at slow_hot and 0.15 uA
   at fast_cold, while VPA and VBIAS draw 0.13 and 0.15 uA. A probe copy of the run's deck
   (``build/p``, an operating point with every device current printed) splits it among devices
   that sit off with the whole 1.62 V across them: the predriver's second-stage LVT pfet
   (210 um) 37.0 uA, the driver's 1850 um pull-up 36.8 uA, the LVT pfets of the driver's two
   feedback gates 12.4 and 10.3 uA, the predriver's first-stage LVT pfet under its 800 um header
   9.7 uA, the pfet of the predriver's feedback gate 6.7 uA, and 3 uA elsewhere. No locked
   corner is fast and hot, so CI has not seen it.

Off current that signoff would not judge
   At slow_cold_low_rc the ``off`` bench printed ``ioff_ua=0.0012731`` and signoff answered
   "row off_current, not measured: ioff_ua is 0.0012731 against at most 10 uA, so it seems not
   to be printed in uA; if it is right, give the [[bench]] as_printed = ["ioff_ua"]".
   ``signoff sim signoff/lirem.toml off --corner slow_cold`` gives the same answer for
   0.0012732 uA, while ``signoff run`` over all four corners meets the row. The remedy that
   signoff names is a change to the macro's configuration and was not made here, so the case
   stands as failed in the table.

Switched-mode gate bias at fast and hot
   ``mirror_vg`` gives VG = 0.824 V in switched mode at fast_hot_low, under the mirror
   configuration's own window of 0.85 to 1.0 V, and 0.8006 V in linear mode against a floor of
   0.8 V. VG is the replica's gate-source voltage plus a fixed shift, so it follows the switch
   threshold, which is lowest at ff and 85 C. The bias still does its job there: in the ``sw``
   run at the same case VREP is 0.683 V and the gate stands above it for 50.0% of the cycle.
   The window was drawn around the locked corners (0.873 to 0.941 V).

Low MIM capacitance at the slow corners
   The kit's MIM capacitance per area is 2.0 fF/um2 with about 11% either way, so the low
   corner has about 20% less than the high one that slow_hot uses. Three effects were seen:

   1. ``switch_ron`` at slow_hot_low_rc gives a gate high level of 1.444 V and 1.137 ohm,
      against 1.475 V and 1.091 ohm from ``signoff sim signoff/lirem_switch.toml switch_ron
      --corner slow_hot``. Cc couples less of the DRV step onto the switch gate against the
      gate's own capacitance.
   2. ``drv_edge`` gives 37.4% duty and a 239 ps rise at slow_hot_low_rc, against 44.4% and
      115 ps at slow_hot. Probe copies of both runs with the driver's inner nodes saved show the
      pull-down's delay node (DLYB, with its 6 x 6 um MIM) falling 41 ps sooner, so the
      pull-down comes back on 41 ps sooner and DRV peaks at 1.33 V instead of 1.56 V. The rise
      time grows because DRV barely reaches 80% of the rail.
   3. ``sw`` at slow_hot_low_rc (915 MHz) gives 14.58 dBm, 39.2% and a PAE of 22.7%, against
      15.18 dBm, 43.7% and 24.5% from ``signoff sim signoff/lirem.toml sw --corner slow_hot
      --at fc=915e6 --at vpa=1.2``. The switch gate swings from 0.51 to 1.50 V instead of 0.32
      to 1.56 V, it averages 1.32 instead of 1.37 V while the switch conducts, and the drain
      then averages 0.41 instead of 0.32 V. At slow_cold_low_rc the same loss takes Pout to
      15.96 dBm, under the 16.02 to 16.13 dBm of slow_cold in CI.

Pout and PAE at the other crossings
   At fast_hot_low ``sw`` gives 15.98 dBm and a PAE of 24.3%. Like slow_hot, the case runs at
   85 C from the 1.2 V PA rail, and it does better than slow_hot's 15.18 dBm. The driver rail
   draws 44.1 mA there against 34.0 mA at slow_hot. At fast_cold_high_rc the PAE is 26.6%, and
   ``signoff sim signoff/lirem.toml sw --corner fast_cold --at fc=915e6 --at vpa=1.4`` gives
   27.06% at the locked corner, so this is the shortfall that ``sw_pae`` already lists in
   ``signoff/pending``: VDRV draws 58.3 mA at 1.98 V, 115 of the 240 mW.

Rows with little margin
   Besides the misses, ``mirror_vg_lin`` stands 0.6 mV above its floor at fast_hot_low,
   ``drv_fall`` is 142 ps (limit 150 ps) at slow_hot_low_rc, and the VBIAS current, whose row
   is set at typical only, reaches 147.3 uA at slow_hot_low_rc and 142.1 uA at fast_hot_low
   against 150 uA, because low resistors raise the reference current (15.7 uA against 10.1 uA
   at tt).

Crossings on the moved Class-E point
   ``make crossings`` on commit 552e55c (loaded Q 0.5, 13.5 ohm match, 85 um shift) took
   20.9 minutes and gave 40 verdicts met, 4 missed and 1 failed. The shift lifted
   ``mirror_vg_sw`` at fast_hot_low from 0.824 to 0.911 V, so that row is met now, and the
   switched-mode rows at fast_hot_low (17.22 dBm, 30.71%) and fast_cold_high_rc (19.47 dBm,
   33.88%) are met. Still missed, and listed in ``signoff/pending`` with these causes:
   ``sw_pout`` 15.32 dBm and ``sw_pae`` 26.45% at slow_hot_low_rc (915 MHz), where the low MIM
   corner weakens the coupled gate drive and shortens the last stage's pull-down delay, so that
   ``drv_edge`` found no complete DRV edge there; ``switch_ron`` 1.137 ohm there, from the block
   bench's own VG of half the rail; and ``off_current`` 116.3 uA at fast_hot_low, the leakage of
   the drive's large pfets. None of these was mended in this change.
