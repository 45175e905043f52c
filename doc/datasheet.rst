dantest-uwb-lna datasheet
=========================

dantest-uwb-lna is a two-stage low-noise amplifier for 3.1 to 10.6 GHz on IHP SG13G2, built
without inductors. Resistive shunt feedback matches both ports to 50 ohm. The first stage is a
common-emitter npn13G2 pair (two Nx=10 devices) with a cascode, and the second is a
Darlington-Cascode, a follower that drives a common-emitter and cascode pair. A bias network
takes a 100 uA reference and sets the currents through replicas that track temperature. A test
mode lets a tester with one 6 GHz source estimate the gain from a single DC pin.

Every figure below comes from schematic netlists simulated with ngspice through ``signoff``.
Nothing is extracted yet, and the amplifier core is not drawn.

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
   :widths: 44 12 12 10 22

   * - Parameter
     - Least
     - Greatest
     - Unit
     - Limit
   * - S21, least in band
     - 13.39
     - 14.75
     - dB
     - at least 13
   * - Flatness of S21 in band
     - 0.33
     - 0.70
     - dB
     - 
   * - Noise figure, greatest in band
     - 3.24
     - 4.52
     - dB
     - at most 5
   * - S11, greatest in band
     - -12.07
     - -9.52
     - dB
     - at most -7
   * - S22, greatest in band
     - -12.57
     - -11.46
     - dB
     - at most -8
   * - Rollett K, least from 0.1 to 20 GHz
     - 4.92
     - 5.32
     - 
     - above 1
   * - Magnitude of delta, greatest from 0.1 to 20 GHz
     - 0.89
     - 0.93
     - 
     - below 1
   * - Phase margin of the input loop
     - 133.8
     - 137.6
     - deg
     - at least 45
   * - Phase margin of the output loop
     - 142.5
     - 146.6
     - deg
     - at least 45
   * - Transient gain, three tones at -40 dBm each
     - 13.32
     - 14.66
     - dB
     - at least 13
   * - Largest VCE of any npn13G2 at 2.75 V
     - 1.32
     - 1.40
     - V
     - at most 1.5
   * - Largest VCE at 2.75 V without IREF
     - 0.60
     - 0.75
     - V
     - at most 1.5
   * - Test-pin prediction error at 6 GHz
     - 0
     - 0.39
     - dB
     - at most 1
   * - Supply power at tt, detector on
     - 
     - 24.67
     - mW
     - at most 26
   * - IIP3 at 6 GHz, tt (two-tone, outside CI)
     - 
     - -11.7
     - dBm
     - at least -10

The figures come from the ``signoff run`` of commit 0c73d46 in a clean clone, except IIP3,
which is ``make iip3`` on the same commit. The test-pin prediction misses over mismatch at
slow_hot (1.06 dB worst of ten samples) and IIP3 misses its limit; both stand in
``signoff/pending``.

Curves
------

.. figure:: img/sparam.png

   S21 (left) and S11 and S22 (right) at the four corners. The grey band is 3.1 to 10.6 GHz.

.. figure:: img/noise.png

   Noise figure from a 50 ohm source at the four corners.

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
(``make calibrate``, which writes ``lna/testpin_cal.json``).
