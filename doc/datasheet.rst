dantest-uwb-lna datasheet
=========================

dantest-uwb-lna is a two-stage low-noise amplifier for 3.1 to 10.6 GHz on IHP SG13G2, built
without inductors. Resistive shunt feedback matches both ports to 50 ohm. The first stage is a
common-emitter npn13G2 pair (two Nx=10 devices) with a cascode and a capacitor across its
emitter resistor that lets the degeneration fade above about 5 GHz, and the second is a
Darlington-Cascode, a follower that drives a common-emitter and cascode pair. A bias network
takes a 100 uA reference and sets the currents through replicas that track temperature. A test
mode lets a tester with one 6 GHz source estimate the gain from a single DC pin.

The amplifier core (both stages with their feedback) is drawn, and every figure marked
extracted comes from its extracted netlist, with the bias network, detector, multiplexer, level
shifters and logic simulated from their schematics. Figures marked schematic depend on those
blocks. Every simulation is ngspice through ``signoff``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - RFIN
     - input
     - RF input, 50 ohm, DC-blocked on chip
   * - RFOUT
     - output
     - RF output, 50 ohm, DC-blocked on chip
   * - VCC
     - supply
     - 2.25 to 2.75 V, amplifier, bias, detector and multiplexer
   * - VDD
     - supply
     - 1.08 to 1.32 V, test-mode logic only
   * - VSS
     - ground
     - common ground
   * - IREF
     - input
     - 100 uA reference current sourced into the pin
   * - TEST
     - output
     - DC test pin for the tester's meter (1 Mohm with 20 pF)
   * - CLK
     - input
     - control clock, 50 MHz, VDD levels
   * - RST_N
     - input
     - asynchronous reset to mode 00, active low
   * - MODE[1:0]
     - input
     - test mode, sampled on the rising edge of CLK

The core supply is switched by an hv PMOS header that is on only while IREF flows, so the
amplifier draws no current and no npn13G2 holds a supply across it without the reference.

Electrical characteristics
--------------------------

Least and greatest over the four locked corners (typical, slow process at 2.25 V and -20 C or
85 C, fast process at 2.75 V and 85 C), in band (3.1 to 10.6 GHz) unless stated.

.. list-table::
   :header-rows: 1
   :widths: 36 10 10 8 18 18

   * - Parameter
     - Least
     - Greatest
     - Unit
     - Limit
     - Source
   * - S21, least in band
     - 13.66
     - 14.83
     - dB
     - at least 13
     - extracted
   * - S21, least in band, ten mismatch samples at slow_hot
     - 13.36
     - 14.14
     - dB
     - at least 13
     - extracted
   * - Flatness of S21 in band
     - 0.16
     - 0.40
     - dB
     - 
     - extracted
   * - Noise figure, greatest in band
     - 3.28
     - 4.36
     - dB
     - at most 5
     - extracted
   * - S11, greatest in band
     - -8.20
     - -7.70
     - dB
     - at most -7
     - extracted
   * - S22, greatest in band
     - -10.56
     - -9.18
     - dB
     - at most -8
     - extracted
   * - Rollett K, least from 0.1 to 20 GHz
     - 3.53
     - 3.66
     - 
     - above 1
     - extracted
   * - Magnitude of delta, greatest from 0.1 to 20 GHz
     - 0.93
     - 0.96
     - 
     - below 1
     - extracted
   * - Phase margin of the input loop
     - 124.6
     - 148.2
     - deg
     - at least 45
     - extracted
   * - Phase margin of the output loop
     - 128.4
     - 130.8
     - deg
     - at least 45
     - extracted
   * - Transient gain, three tones at -40 dBm each
     - 13.62
     - 14.77
     - dB
     - at least 13
     - extracted
   * - Largest VCE of any npn13G2 at 2.75 V
     - 1.29
     - 1.40
     - V
     - at most 1.5
     - schematic
   * - Largest VCE at 2.75 V without IREF
     - 0.51
     - 0.69
     - V
     - at most 1.5
     - schematic
   * - Largest VCE at 2.75 V with the IREF pin open
     - 0.01
     - 0.38
     - V
     - at most 1.5
     - schematic
   * - Largest VCE at power-up, 2.75 V
     - 1.22
     - 1.32
     - V
     - at most 1.5
     - schematic
   * - Test-pin prediction error at 6 GHz
     - 0
     - 0.41
     - dB
     - at most 1
     - schematic
   * - Same, ten mismatch samples at tt, worst
     - 
     - 0.35
     - dB
     - at most 1
     - schematic
   * - Same, ten mismatch samples at slow_hot, worst
     - 
     - 0.45
     - dB
     - at most 1
     - schematic
   * - Supply power at tt, detector on
     - 
     - 24.75
     - mW
     - at most 26
     - schematic
   * - Supply power at tt, ten mismatch samples
     - 23.11
     - 25.68
     - mW
     - 
     - schematic
   * - IIP3 at 6 GHz (two-tone, outside CI)
     - -12.72
     - -11.11
     - dBm
     - at least -10
     - extracted

The figures come from the ``signoff run`` of commit 2a623a4 in a clean clone, repeated with the
same figures on commit fa55420. IIP3 is ``make iip3`` at tt and slow_cold on commit 0968cc7,
which has the same amplifier and bias, and a detector (idle in mode 00) whose copy mirror was
changed later. Figures marked schematic involve the bias network, detector or multiplexer, which
are not drawn, with the extracted core. IIP3 misses its limit and stands in ``signoff/pending`` with its attempts in
``doc/attempts/iip3.rst``.

Curves
------

.. figure:: img/sparam.png

   S21 (left) and S11 and S22 (right) at the four corners. The grey band is 3.1 to 10.6 GHz.

.. figure:: img/noise.png

   Noise figure from a 50 ohm source at the four corners.

Both plots are made by ``scripts/datasheet_plots.py`` from ``signoff sim`` runs of the extracted
core.

Layout
------

.. figure:: img/lna_input_stage.png

   lna_input_stage, 156 by 85 um: CIN on the left, Q1A and Q1B mirrored about the input line with
   Q1C above them, RF1 and CF1 beside the cascode, RE1 and RISO on the right and CE1 beyond the
   substrate ties. Area 13,287 um2.

.. figure:: img/lna_output_stage.png

   lna_output_stage, 113 by 92 um, with Q3 and Q4 together and the feedback pair RF2 and CF2
   beside them. Area 10,468 um2.

Each stage passes the kit's DRC and matches its schematic in LVS (``signoff run`` of
``signoff/lna_input_stage.toml`` and ``signoff/lna_output_stage.toml``, SIGNOFF PASS). The images
come from ``make layout-png``.

Test mode
---------

In normal operation (mode 00) the detector is off and TEST is open. The tester applies a
-30 dBm tone at 6 GHz, selects mode 01 and reads the detector on TEST, then selects mode 10 and
reads a voltage proportional to Q1's current. The gain follows from the two readings.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - MODE
     - Detector
     - TEST connected to
   * - 00
     - off
     - nothing (normal operation)
   * - 01
     - on
     - detector output
   * - 10
     - on
     - input-stage current sense
   * - 11
     - on
     - nothing (detector settling)

MODE is registered on CLK. When the selected source changes, both switches stay open for two
cycles before the new one closes, so the detector and the current sense are never joined. With
MODE at 01 before reset is released, TEST carries the settled detector reading 110 ns after
the release, and the current-sense reading 100 ns after MODE moves to 10. The detector wakes
within 60 ns of its enable at every corner (``detector`` bench, schematic).

The detector follows VT ln I0(A/VT) for a tone of amplitude A at its base. The tester inverts
this law at the test temperature, scales its zero level and gain by the current-sense
reading, and takes one constant, the conversion gain, from a single calibration at typical
(``make calibrate``, which writes ``lna/testpin_cal.json``). The detector's no-tone output is
1.6 mV at tt, set by a copy mirror of 5 over 21 degenerated units, so that the current-sense
reading moves the prediction by only about 0.03 dB for each percent of Q1's own current error.
