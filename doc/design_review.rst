Design review
=============

The plan was reviewed before design work by reading the requirements, the plan and the kit's
model cards, without simulation. A second reading of the plan later added the cases C1 to C4.
Each finding below is kept with the failing case, its severity, the fix taken and the run
that covers it. No limit was eased for any of them.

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
       and the predriver restarts without a kick after EN (design notes). The stops and EN edges
       now stay under 5.5 V; the first burst 50 ns after EN rises still exceeds it, so the row
       stands in ``signoff/pending``.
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
     - The switch layout is not drawn yet. Its strap and bus resistance, computed from the
       drawn geometry at each corner's temperature, is to be added in series with the
       switch in the ``ron``, ``sw``, ``seq`` and ``lin`` benches once it is.
     - Not built yet; listed in ``signoff/pending`` under the switch layout.
   * - C4
     - A reference that fails to start settles at its leakage level within 1%, so a timing
       check alone passes; and a start-up branch that only fires on the supply ramp fails
       to restart when EN rises with VBIAS steady.
     - medium
     - ``ref`` also restarts by EN after a long off time with VBIAS steady, reports the
       slower of the two settlings, and fails when either final current lies outside its
       design band.
     - ``ref_settle``.
