Lirem power amplifier macro
===========================

Lirem is a dual-mode power-amplifier macro for 868 and 915 MHz sub-GHz transceivers on SKY130
(sky130A). In switched mode a common-source nfet_g5v0d10v5 switch works into a Class-E load with
a finite DC-feed inductance. The application network is sized for q = 1.412, which needs no
excess reactance in the series branch and puts an ideal stage's peak drain voltage near 3.65
times the supply. The drawn stage's drain wiring adds to the shunt capacitance, so its steady
drain peak is 2.5 to 3.2 times the supply (peak drain voltage, steady RF, in the characteristics
below). A tapered inverter chain drives the switch gate rail to rail through a MIM coupling
capacitor, for constant-envelope FSK. In linear mode the last two driver stages close a resistive
feedback loop, the gate sits at a replica-set Class-AB bias, and the same load serves OFDM. The
macro delivers at least 16 dBm into 50 ohm from a 1.2 to 1.4 V PA rail at every corner.

Block diagram
-------------

::

   RFIN --> lirem_predrv --> lirem_drv --> Cc --+--> lirem_switch -- DRAIN --> application network --> 50 ohm
            (50 ohm term,    (last two          R_g  (nfet_g5v0d10v5,          (Ldc from VPA, series C0 + L,
             two self-biased  stages, TG Rf      |    shunt MIM, replica)       shunt Cm; off-chip, Q = 20)
             inverters)       in linear mode)    |
   EN, MODE --> lirem_ref --> lirem_mirror ------+ VG: replica Vgs + shift (switched),
                                                     replica Vgs (linear), 0 V (off)

The reference is a beta multiplier with a start-up branch. The mirror distributes its current and
sets the switch gate bias from a replica of the switch: the replica's gate-source voltage plus
0.2 V in switched mode (0.95 to 0.98 V over the corners), so that the coupled drive lifts the
gate to about 1.53 V even at slow_hot, or a Class-AB bias in linear mode. The
application network is not part of the macro and must be built from the values below.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Function
   * - RFIN
     - VDRV
     - RF input, 50 ohm on chip. 0 dBm available from 50 ohm in switched mode; the linear-mode figures are at -20 dBm
   * - EN
     - VDRV
     - High turns on the reference, bias and driver and releases DRV after the release delay. Low turns everything off, holds DRV low and pulls VG to VSS
   * - MODE
     - VDRV
     - Low selects switched mode (Class-E), high selects linear mode (Class-AB)
   * - DRAIN
     - up to 5.5 V
     - Switch drain, to the application network
   * - VDRV
     - 1.62 to 1.98 V
     - Predriver and driver supply
   * - VBIAS
     - 1.62 to 1.98 V
     - Reference and bias supply, kept apart from VDRV so that its current can be measured
   * - VSS
     - ground
     - Common ground and substrate

Absolute maximum ratings
------------------------

These are the limits within which the macro was simulated. No stress beyond them was simulated,
so treat them as ratings.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - Note
   * - DRAIN to VSS, peak
     - 5.5 V
     - Drain rating of the switch. Every bench holds the drain peak to it.
   * - VPA
     - 1.4 V
     - The highest PA rail at which the drain peak stays within 5.5 V over bursts and EN edges
   * - VDRV, VBIAS
     - 1.98 V
     - 1.8 V devices
   * - EN, MODE
     - VSS to VDRV
     -
   * - RF drive at RFIN
     - 0 dBm available from 50 ohm
     - Higher drive was not simulated
   * - Temperature
     - -40 to 85 C
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - PA rail VPA (through the application network)
     - 1.2
     - 1.3
     - 1.4
     - V
   * - VDRV and VBIAS
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Carrier frequency
     - 868
     -
     - 915
     - MHz
   * - RF drive, switched mode
     -
     - 0
     -
     - dBm

The corners that every figure below is judged at are tt (1.8 V, VPA 1.3 V, 27 C), slow_hot (ss,
1.62 V, VPA 1.2 V, 85 C), slow_cold (ss, 1.62 V, VPA 1.2 V, -40 C) and fast_cold (ff, 1.98 V,
VPA 1.4 V, -40 C), with resistors and capacitors high at the slow corners and low at the fast one.

Application network
-------------------

The network (``ip/lirem_network.sp``) feeds DRAIN from VPA through the DC-feed inductor, passes
the fundamental through a series resonator with a loaded Q of 0.5, and brings the 50 ohm load down
to 13.5 ohm with an L-match whose inductance is folded into the series inductor. The drain then
sees the match resistance plus about 2.4 ohm of element losses at 870 MHz, falling to 15.0 ohm at
915 MHz. Every inductor and
capacitor is assumed to have Q = 20 at 870 MHz, modelled as the series resistance below.

.. list-table::
   :header-rows: 1

   * - Element
     - Between
     - Value
     - Series loss
   * - DC feed, Ldc
     - VPA and DRAIN
     - 2.30 nH
     - 0.63 ohm
   * - Series capacitor, C0
     - DRAIN and the series inductor
     - 22.98 pF
     - 0.40 ohm
   * - Series inductor (resonator and match)
     - C0 and RFOUT
     - 5.52 nH
     - 1.51 ohm
   * - Match capacitor, Cm
     - RFOUT and ground
     - 6.02 pF
     - 1.52 ohm
   * - Load
     - RFOUT and ground
     - 50 ohm
     -

The switch's drain and source straps add 0.054 ohm at 27 C in series with DRAIN (``benches/strap.sp``,
computed from the drawn geometry). The shunt capacitance of the Class-E stage is inside the macro:
the switch's own drain capacitance and two 30 x 30 um MIM units.

Electrical characteristics
--------------------------

.. characteristics: generated by doc/splice_results.py from build/signoff/lirem/spec/values.csv

Run: the clean-clone CI run of commit 0767ce7 (bash .ci/run, 8 cores, 29 min 23 s).

Transistor rows simulate the switch, driver and mirror extracted from their layouts
(capacitance only, with the switch's strap resistance) and the reference and predriver as
schematics, at every corner the row names. Model rows come from the model bench at tt.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Output power into 50 ohm
     - 868 and 915 MHz, 0 dBm drive
     - 16.29
     - 18.36
     - 19.60
     - dBm
     - transistors
   * - Drain efficiency
     - 868 and 915 MHz
     - 51.6
     - 58.0 to 58.7
     - 62.0
     - %
     - transistors
   * - Power-added efficiency
     - 868 and 915 MHz, VPA, VDRV and VBIAS
     - 29.7
     - 32.8 to 33.7
     - 34.8
     - %
     - transistors
   * - Total DC power
     - switched mode, tt
     - 200
     - 200 to 205
     - 205
     - mW
     - transistors
   * - VBIAS current
     - switched mode, tt
     - 101
     - 101
     - 101
     - uA
     - transistors
   * - Peak drain voltage, steady RF
     - VPA = 1.4 V
     - 3.54
     - 4.10 to 4.14
     - 4.47
     - V
     - transistors
   * - Peak drain voltage, burst sequence
     - VPA = 1.4 V
     - 4.84
     - 5.18
     - 5.30
     - V
     - transistors
   * - Peak drain voltage, burst 50 ns after EN
     - VPA = 1.4 V
     - 3.66
     - 4.13
     - 4.45
     - V
     - transistors
   * - Load over switch on-resistance
     - switched-mode gate level
     - 14.4
     - 20.4
     - 29.5
     - 
     - transistors
   * - Linear-mode power gain
     - 900 MHz, -20 dBm available
     - 15.0
     - 21.5
     - 23.6
     - dB
     - transistors
   * - Linear-mode output at 1 dB compression
     - 900 MHz, ramp of the lin bench
     - -1.5
     - 5.6
     - 13.6
     - dBm
     - transistors
   * - Linear-mode quiescent current, sigma over mean
     - 200 mismatch samples, slow corners
     - 0.025
     - 
     - 0.040
     - 
     - transistors
   * - Off-state current
     - EN low, either MODE
     - 0.001
     - 0.795
     - 1.701
     - uA
     - transistors
   * - Reference settling to 1 %
     - after a 10 us VBIAS ramp
     - 2.10
     - 2.46
     - 2.66
     - us
     - transistors
   * - Driver loop phase margin
     - linear mode, least of four loops
     - 60
     - 60
     - 63
     - deg
     - transistors
   * - Drain efficiency
     - 900 MHz, tt
     - 60.4
     - 60.4
     - 60.4
     - %
     - model
   * - Drain efficiency, model against transistors
     - 900 MHz, tt, difference
     - 2.18
     - 2.18
     - 2.18
     - points
     - model
   * - Output power flatness
     - 0.8 to 1.0 GHz, tt
     - 0.61
     - 0.61
     - 0.61
     - dB
     - model
   * - Two-tone IMD3
     - 10 dBm total output, tt
     - -12.9
     - -12.9
     - -12.9
     - dBc
     - model

.. characteristics end

Timing rules
------------

Raise EN before the RF burst starts and drop it after the burst ends. After EN rises the bias
settles within about 2.5 us, and the driver holds DRV low for a fixed release delay, so RF that
arrives earlier drives nothing. The release delay was 2.5 us at fast_cold, 3.4 us at tt, 4.0 us at
slow_cold and 4.6 us at slow_hot (``enrise`` bench, clean-clone CI run of commit 552e55c). For full
output from the first cycle, start the burst at least 5 us after EN rises. A burst that starts
50 ns after EN, or stops abruptly and restarts, keeps the drain within 5.5 V at VPA = 1.4 V (the
``enrise`` and ``seq`` rows above).

Change MODE only while EN is low. A MODE change with EN high and no RF lifts the gate bias by the
coupled step of DRV and lets the DC-feed current grow.

With EN high and no RF the switch gate rests at VG and the switch draws an idle current (50.8 mA
from VPA at tt, 915 MHz, ``sw`` bench in the same CI run). With EN low the macro draws leakage
only, at most 10 uA in either mode at the four corners (the off-state current above). With fast
transistors at 85 C it draws more (Known limits).

Typical curves
--------------

The curves are made by ``doc/plots.py`` (``make plots``) from the runs of a ``signoff run
signoff/lirem.toml``: the ``sw`` runs at tt and the ``model`` bench at tt. The ones below come
from the clean-clone CI run of commit 552e55c, and each PNG names its input runs in its Software
text field.

.. figure:: img/lirem_waveforms.png

   Drain and switch gate at tt, 915 MHz, over three cycles: transistor run (drawn blocks
   extracted) and the model's drain voltage, aligned at the switch turn-on.

.. figure:: img/lirem_band.png

   Output power and drain efficiency from 0.8 to 1.0 GHz at tt: model, with the transistor runs
   at 868, 900 and 915 MHz.

.. figure:: img/lirem_linear.png

   Linear mode at tt, two tones 5 MHz apart: power gain and IMD3 against total output power, from
   the model, which drives the two tones through the chain's measured transfer
   (``benches/model_chain.sp``) into the switch stage's polynomial.

.. figure:: img/lirem_compression.png

   Linear mode at 900 MHz: output power and gain against the available input, from the input ramp
   of the ``lin`` bench at the four corners (transistors: switch stage, driver and mirror
   extracted). The dots mark 1 dB compression against the gain at -20 dBm.

Two tones at 897.5 and 902.5 MHz on the whole macro (``make twotone``, tt, transistors) give at
most 9.79 dBm of total output, with IMD3 of -14.5 dBc there; the model gives -12.9 dBc at 10 dBm.
Below 8 dBm the transistors' products are much higher than the model's (-25.7 against
-54.8 dBc at 3.85 dBm), see the design notes, Two-tone run on transistors.

Model
-----

The Python model in ``model/`` solves the Class-E stage piecewise-linearly to its periodic steady
state, following chapter 3 of the thesis "Design Study on the Switched and Linear Operation of
Broadband CMOS Class-E Power Amplifiers" (R. Zhang, Delft University of Technology, 2010). It
takes the switch's on-resistance at the coupled gate level, its drain charge, the drive's duty and
edges and the application network, and it fits a sixth-order polynomial to the switch's drain
current for the linear mode. The ``model`` bench makes those parameters from block simulations at
tt, runs the model and compares its drain efficiency at 900 MHz with the transistor bench.

To size a Class-E stage in the thesis' normalisation (V_DD = 1, R = 1, omega = 1), run, with the
project's Python environment active::

   python3 -m model design --q 1.412 --duty 0.5 --m-on 0.01 --m-off 1000 --q0 2

It prints the design set (K_L, K_C, K_P, K_X), the drain efficiency, the peak drain voltage and
the drain voltage and slope at turn-on, and with ``--q0`` the same for a finite loaded Q. To get
the macro's figures from a parameter file that the model bench wrote, run
``python3 -m model macro build/signoff/lirem/spec/model/tt/model_params.toml``.

Layout
------

The switch stage, the last two driver stages and the bias mirror are drawn, each by a Magic
script in ``layout/`` built with ``make layout``. The reference, the predriver and the application
network are not drawn. Areas are from the clean-clone CI run of commit 552e55c.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
   * - lirem_switch
     - 66 075 um2
   * - lirem_drv
     - 80 148 um2
   * - lirem_mirror
     - 52 615 um2

.. figure:: img/lirem_switch.png

   lirem_switch: the 280-finger switch row inside its tap ring, the coupling capacitor on the left
   and the shunt MIM on the right.

.. figure:: img/lirem_drv.png

   lirem_drv: the last two driver stages with their feedback resistors and transmission gates.

.. figure:: img/lirem_mirror.png

   lirem_mirror: the common-centroid mirror pairs with their dummies.

Known limits
------------

Between the locked corners, ``make crossings`` (outside CI, on the design of commit 552e55c,
before the linear-mode changes) finds two weak cases. With slow transistors at 85 C and low
resistors and capacitors, the output power falls to 15.32 dBm and the PAE to 26.5% at 915 MHz,
because the low MIM corner weakens the coupled gate drive. With fast transistors at 85 C and a
1.62 V driver rail, the macro draws 116 uA with EN low, the leakage of the drive's large pfets.
That leakage grows with the driver rail, so it is higher still at 1.98 V. Both are listed in
``signoff/pending``.

The linear mode compresses early. The driver's last stage is a self-biased class-A core, which
cannot give the switch gate's load the current that 12 dBm needs, so ``lin_op1db`` (at least
12 dBm at every corner) is missed and listed in ``signoff/pending``: the output at 1 dB
compression is 5.6 dBm at tt and about -1.5 dBm at the slow corners, and the output saturates
near 11.4 dBm at tt and 3 dBm at slow_hot. In linear mode VDRV draws about 46 mA at tt. Use the
linear mode for low-level OFDM only, and the switched mode for full power.
