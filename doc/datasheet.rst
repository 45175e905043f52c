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

RESULTS_TABLE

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
MODE set before reset is released, the detector reading is valid 135 ns after the release
and the current-sense reading 100 ns after MODE moves to 10.

The detector follows VT ln I0(A/VT) for a tone of amplitude A at its base. The tester inverts
this law at the test temperature, scales its zero level and gain by the current-sense
reading, and takes one constant, the conversion gain, from a single calibration at typical
(``make calibrate``, which writes ``lna/testpin_cal.json``).
