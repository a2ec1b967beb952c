Design review
=============

The plan was reviewed before design work by reading the requirements, the plan and the kit's model
cards, without simulation. A second reading of the plan later added the cases C1 to C4. The landed
macro was then reviewed from its netlists and from the ``sw`` and ``seq`` waveforms (drain, switch
gate, DRV, PRE, VG and the supply currents over the last three cycles at tt 868 MHz and slow_cold
915 MHz, and the segment peaks of ``seq`` at fast_cold), which gave D1 to D8. The drawn core with
the model was reviewed the same way (the ``sw`` waveforms at slow_hot, tt and fast_cold, a ``lin``
run at a raised input level, and single runs with one change each), which gave D9 to D14, and a
reading of the revised plan gave E1 to E5. A reading of the README and the datasheet against the
runs gave G1. Each finding below is kept with the failing case, its severity, the fix taken and the
run that covers it. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 10 uA divider as the switched-mode gate bias has a 45 kohm source, so the gate
       settles with a time constant of 3.3 us and every bench reads its rows unsettled.
     - high
     - A mid-rail VG source of about 1 kohm inside the bias budget, a MIM bypass on VG and
       R_g below 1 kohm, for a gate time constant under 200 ns.
     - ``sw_pss`` and ``lin_pss`` (Pout change between the last two ten-cycle windows);
       the time constant is given in the design notes.
   * - R2
     - With no RF the open-loop driver can park DRV high, so the switch is hard on and the
       DC feed builds about 0.5 A; the next falling edge drives the drain far above 5.5 V.
     - high
     - DRV rests low whenever RF is absent (a designed input offset in the first
       ``lirem_drv`` stage), and EN low forces DRV low.
     - ``seq_vds_peak`` at every corner, with the gate-drain peak printed beside it.
   * - R3
     - The first budget left out most of the Q = 20 network losses and the switch loss, so
       Pout and PAE at slow_hot held by tenths of a unit or failed.
     - high
     - The network is synthesised for 17 ohm at the drain including its loss resistances,
       and the switch is sized from the kit's R_on at the coupled gate high level.
     - ``sw_pout``, ``sw_pae`` and ``ron_ratio`` at every corner.
   * - R4
     - 868 MHz lies below the band centre, where the peak drain voltage rises, and the
       switch's own junction is a large, nonlinear part of the shunt capacitance.
     - medium
     - The design is centred at 870 MHz, and the shunt MIM is sized with the switch's large-signal
       drain charge at 1.4 V.
     - ``sw_vds_peak`` and ``seq_vds_peak`` at 868 and 915 MHz with VPA = 1.4 V.
   * - R5
     - At ss, 1.62 V and -40 C a long-channel PMOS threshold of 1.0 to 1.2 V leaves no room
       for a cascode or a series EN switch in a beta-multiplier branch.
     - medium
     - LVT devices where a stack does not fit, low-voltage cascodes, no switch in series in
       the reference core.
     - ``ref_settle`` and ``lin_iq_match`` at slow_cold.
   * - R6
     - On a supply shared with the driver, the 60 uA bias current cannot be measured.
     - medium
     - A separate VBIAS pin for the reference and bias, fed by its own source in every bench
       and counted in PAE and total DC power.
     - ``bias_current``.
   * - R7
     - With EN high and no RF the gate rests at VG, above the switch threshold, and the switch
       draws an idle current of several to tens of mA.
     - low
     - EN follows the RF burst (a usage rule in the pin table). The idle VPA, VDRV and VBIAS
       currents before the RF starts are printed by the ``sw`` bench.
     - ``sw`` bench printout (``idle_vpa_ma``, ``idle_vdrv_ma``, ``idle_vbias_ma``); no row.
   * - C1
     - The burst bench stopped the RF at one phase only. A stop at the zero crossing that
       should turn the switch off lets DRV fall late, so the DC-feed current grows and the
       drain peak can pass 5.5 V while the single-phase bench passes.
     - high
     - ``seq`` stops eight bursts abruptly at eight evenly spaced RF phases at 868 MHz and
       reports the highest peak over the whole run.
     - ``seq_vds_peak``. The case holds: the first run gave 5.75 to 8.67 V over the corners,
       from the phase-stepped stops and, at fast_cold, from the EN edges. The predriver's trip
       points now leave PRE low after a stop, the first driver stage's gate is shifted down in
       switched mode, the last stage turns off late with a sharp edge to keep the pulse width,
       and the predriver restarts without a kick after EN (design notes). With the drive held
       until the bias has settled (D4) and the drawn switch, ``seq`` gives 4.83 to 5.46 V over
       the corners, the highest at fast_cold after an abrupt stop, and the row is met with
       0.04 V of margin.
   * - C2
     - Selecting linear mode with EN high and no RF lifts DRV to mid-rail, couples about
       0.8 V onto the gate and lets the DC-feed current grow; an early EN or MODE fall then
       cuts that current off into the drain.
     - high
     - MODE may change only while EN is low (pin table). ``seq`` adds a MODE change under
       EN low, an EN rise in linear mode with no RF and an EN fall 40 ns later, and keeps
       the MODE change with RF present.
     - ``seq_vds_peak``. A probe of the case itself (fast_cold, VPA 1.4 V, EN or MODE falling
       5 or 40 ns after the MODE rise) peaked at 3.22 V, with 0.74 A drawn from VPA just after
       the MODE rise, so the drain limit is not reached in this design but the rule stays.
   * - C3
     - Extraction of capacitance alone misses the drain and source strap, via and bus
       resistance, which is comparable to the margin on the 0.93 ohm switch.
     - medium
     - The strap and bus resistance is computed from the drawn geometry and added in series
       with the switch in every macro bench, with its temperature coefficient (D7).
     - ``ron_ratio`` and the strap tests.
   * - C4
     - A reference that fails to start settles at its leakage level within 1%, so a timing
       check alone passes; and a start-up branch that only fires on the supply ramp fails
       to restart when EN rises with VBIAS steady.
     - medium
     - ``ref`` also restarts by EN after a long off time with VBIAS steady, reports the
       slower of the two settlings, and fails when either final current lies outside its
       design band.
     - ``ref_settle``.
   * - D1
     - The switch does not run at the Class-E point: the drain stands near 0.95 V at turn-on
       and the steady peak is 2.6 to 2.8 times VPA, so the series branch sees less fundamental.
     - high
     - ``make tune`` sweeps the match resistance, the DC feed and the shunt on the drawn switch at
       the slow corners and fast_cold, and ``sw`` prints the drain voltage at turn-on and the
       conduction duty. The network stays at 12.5 ohm and 2.3 nH, and the drawn stage carries two
       shunt units because its wiring adds 2.58 pF (design notes).
     - ``tune/results.md`` (``make tune``); ``sw_pout`` and ``sw_pae``, which stay in
       ``signoff/pending`` at the slow corners with three recorded attempts.
   * - D2
     - The switched-mode gate bias follows the VBIAS rail, not the switch threshold: VG is
       0.77 V at slow_cold and the gate is above 0.9 V for 38% of the period.
     - high
     - VG is set from the replica beside the switch (its gate-source voltage at 15 uA plus a
       5 uA, 24 kohm shift), inside the bias budget.
     - ``sw`` (VG from 0.87 to 0.94 V over the corners), ``bias_current`` and ``lin_iq_match``.
       The conduction duty at slow_cold was still 39%, set by the drive; with the drawn driver's
       first stage retuned (design notes, Drawn driver without slow-corner margin) it is about
       48% there.
   * - D3
     - The driver takes the PAE: 39 mA from VDRV at tt under RF, 10 to 15 mA between edges,
       15.6 mA with EN high and no RF.
     - high
     - Each stage was measured on its own supply (design notes, Driver power budget). The
       last stage draws 23.7 mA at tt 915 MHz against a floor of about 16.5 mA for the switch's
       gate charge, and the drive stages take no static current between edges. The self-biased
       predriver stages keep 15.6 mA with EN high and no RF. The drawn driver's wiring adds
       about 13 mW at tt.
     - ``sw`` (``pae_pct``, ``idle_vdrv_ma``); ``sw_pae`` stays in ``signoff/pending``.
   * - D4
     - An RF burst 50 ns after EN rises overstresses the drain (5.95 V at fast_cold), because VG
       and the driver's shifted gate have not settled.
     - high
     - The driver holds DRV low at its last stage for a release delay longer than the bias
       settling at every corner (2.4 to 4.9 us). ``seq`` runs its eight phase-stepped stops with
       the drive released, and ``enrise`` starts RF 50 ns after EN and runs past the release.
       With the drawn driver, bursts starting 50 ns after another and the EN fall needed R_g of
       300 ohm, a shorter pull-down delay and a hold that follows EN at once (design notes).
     - ``seq_vds_peak`` and the project's ``enrise_vds_peak``.
   * - D5
     - With EN low the macro draws milliamperes (12 mA at tt with MODE high, 0.7 mA with MODE
       low).
     - high
     - EN enters the driver's mode decode and parks the chain in its switched setup with DRV
       low, and a series gate opens the predriver's feedback while it is held.
     - The project's ``off_current`` row (``off`` bench, at most 10 uA at every corner).
   * - D6
     - ``lin_pss`` had 0.002 dB of margin at slow_cold, from the chain's mean level shifting
       under RF while VG recovers.
     - medium
     - LVT transmission gates in the first driver stage's linear-mode input conduct over the
       whole PRE swing, so the mean no longer shifts at -40 C. With the drawn switch the error
       rose to 0.055 dB, and the gain still rose from 19.0 to 19.7 dB between 500 and 800 ns, so
       the slow recovery of VG under RF remains. ``lin`` now runs 800 ns and gives 0.010 dB at
       slow_cold (design notes).
     - ``lin_pss``.
   * - D7
     - Strap, via and bus resistance of the switch is missed by capacitance-only extraction.
     - medium
     - ``layout/strap.py`` computes it from the drawn geometry with the kit's sheet and via
       resistances (54 mohm at 27 C, tc1 1.15e-3) and writes ``benches/strap.sp``, which every
       macro bench puts in series with the switch drain.
     - ``ron_ratio``, ``sw``, ``seq``, ``lin`` and the strap tests.
   * - D8
     - ``stab`` built the chain four times by copying, and ``lirem_predrv`` and ``lirem_drv``
       held a duplicated EN inverter and a redundant clamp.
     - low
     - One chain subcircuit with its loop nodes as ports serves every break, and the drawn
       driver keeps its loops at ports, so that ``stab`` breaks the loops of its extracted
       netlist, which the macro simulates. The duplicates are gone.
     - ``stab_pm``.
   * - D9
     - ``sw_pout`` (15.18 dBm) and ``sw_pae`` (24.47%) missed at slow_hot, 915 MHz. The switch
       gate swung 0.31 to 1.56 V with 124 to 139 ps edges, R_on with the strap was 1.11 ohm, and
       the loaded Q of 2 lost about 3.4 of the drain's 17 ohm in the series resonator.
     - high
     - The model's sweep chose a low loaded Q and a match near 13 ohm; ``make tune`` on
       transistors then found the gate level as the further lever. Loaded Q 0.5, a 13.5 ohm match
       and a 0.2 V switched-mode shift in the mirror (VG 0.95 to 0.98 V) give 16.33 dBm and 30.4%
       PAE at slow_hot 915 MHz (design notes, attempts 4 to 6). The driver's per-stage budget is
       in the design notes.
     - ``sw_pout``, ``sw_pae`` and ``ron_ratio`` at every corner, ``make tune``.
   * - D10
     - The model counted the harmonics in the load as output, so its loaded efficiency at
       Q_0 = 2 (95.33%) missed the thesis' 91.94% for its section 3.2.1 example.
     - medium
     - The loaded solution and the macro model count the fundamental only, as the ``sw`` bench
       does.
     - The model's test of table 3.2, now an ordinary test; ``model_eff_agreement``.
   * - D11
     - The crossings (fast and hot at low supply, passives against transistors) had never been
       run, so a block could fail between the locked corners unseen.
     - medium
     - ``make crossings`` runs each block's shortest bench at four crossings; its failures are
       mended or listed with their reason in the design notes.
     - ``tune/crossings.md`` and the design notes, section Crossing corners.
   * - D12
     - CI took 31 min 22 s against the 30 minutes aimed for.
     - medium
     - ``sw`` runs 600 instead of 800 ns, which the lower loaded Q allows (0.01 dB or less), and
       its 16 runs and the model bench's copy shrink by a quarter. Not met: the clean-clone
       CI run of commit 552e55c took 31 min 21 s while other runs shared its cores for about
       15 minutes, and a second one of commit ec73b55, alone on the machine, 33 min 13 s. ``sw``,
       ``seq``, ``ron`` and ``lin`` now run at 10 ps steps (E3), and the clean-clone run of
       commit 0767ce7 took 29 min 23 s, 37 s inside the aim, with ``enrise`` still the long
       pole. On a slower 8-core machine the run of commit 979d468 took 54 min 26 s against the
       25 minutes that CI must keep to, and stands in ``signoff/pending``.
     - The clean-clone CI time in the README's CPU table.
   * - D13
     - Device comments carried histories of attempts four to eight lines long.
     - low
     - A sentence or two of reason beside each device; the attempts are in the design notes.
     - Reading of ``ip/lirem_switch.sp``, ``ip/lirem_drv.sp`` and ``ip/lirem_predrv.sp``.
   * - D14
     - The linear mode was a limiter: the predriver's fixed feedback hard-limited from about
       -25 dBm, so the output saturated at 6.3 dBm at tt, while the model's IMD3 of -28.5 dBc at
       10 dBm used the chain's small-signal gain and the output stage alone.
     - high
     - The predriver's gain is cut by MODE (a transmission-gated 175 ohm across each stage) and
       the driver's last stage has a four times larger linear core, so the output reaches
       11.4 dBm at tt. ``lin`` prints the output at 1 dB compression from a ramp, and the model
       takes the chain's transfer from ``benches/model_chain.sp``. ``lin_op1db`` (12 dBm) is
       still missed at every corner after three attempts and stands in ``signoff/pending``: the
       class-A core cannot drive the switch gate's 13 ohm load at slow_hot.
     - ``lin_op1db`` and ``model_imd3`` in the clean-clone CI run, ``make twotone``
       (``tune/twotone.md``) and the design notes, Linear drive limited by the driver's last
       stage.
   * - E1
     - Burst edges add 0.9 to 1.3 V to the steady drain peak, and the model is steady-state, so a
       point nearer zero-voltage switching could put ``seq`` near 6 V.
     - high
     - ``make tune`` runs a stop-and-restart probe (eight stops and restarts 50 ns later, 868 MHz,
       VPA 1.4 V, tt and fast_cold) and keeps only points at 5.4 V or less there. The chosen point
       gives 4.72 and 4.81 V.
     - The probe's columns in ``tune/results.md``, then ``seq_vds_peak`` and ``enrise_vds_peak``
       at every corner.
   * - E2
     - ``ron`` took the branch at 870 MHz only, while the L-match's real part falls with
       frequency (15.23 against 14.32 ohm from 868 to 915 MHz at loaded Q 0.7).
     - medium
     - ``ron`` takes the branch at 868 and 915 MHz and divides the lower by R_on.
     - ``ron_ratio`` at every corner (14.69 at slow_hot).
   * - E3
     - The added ``lin`` levels, the chain's transfer in the model bench (twice, with the planted
       shunt fault) and a two-tone run would take CI to 45 to 50 minutes.
     - medium
     - The compression point comes from one ramp appended to ``lin``, the chain's transfer from a
       20 s deck of the chain alone, and the two-tone is ``make twotone``, outside CI. ``sw``,
       ``seq``, ``ron`` and ``lin`` run at 10 ps steps instead of 5 ps, which moves no figure by
       more than 0.006 dB, 0.02 points of PAE, 6 mV of peak or 0.03 of the R_on ratio, and cuts
       each run by 35 to 47%.
     - The clean-clone CI time and the minutes of each bench in the README's CPU table.
   * - E4
     - The model's width sweep kept the 7000 um drive, so a wider switch looked better than it
       is.
     - medium
     - The edges scale with the gate-side load, the gate level with Cc / (Cc + C_gate) and the
       driver power with the gate charge. At 9100 um the model gives -0.14 dB and -1.26 points
       against -0.19 dB and -1.40 points on transistors (slow_hot, 915 MHz).
     - The width check that ``python3 -m model sweep`` prints, and ``tests/test_sweep.py``.
   * - E5
     - Settled single-tone steps miss the bias network's memory, which lags a 5 MHz envelope.
     - medium
     - ``benches/model_chain.sp`` holds the two-tone's mean drive, then ramps the drive down to
       zero and up past its peak at the envelope's slope, and the model applies the transfer
       read on the rising ramp. The gate's mean was found to settle with about 120 ns, set by
       the mirror's VG source and its 20 pF bypass in series with R_g, not the 22 ns of R_g
       (Cc + C_gate), so the deck carries that bypass.
     - ``model_imd3`` against ``make twotone`` at tt (design notes, Two-tone run on transistors).
   * - G1
     - The openings gave 3.65 times VPA as the drawn stage's drain peak. The EN-low 10 uA stood
       without conditions.
     - low
     - The openings give 2.5 to 3.2 times VPA for the drawn stage. Each EN-low figure names its
       corners.
     - ``sw_vds_peak``, ``off_current``.
