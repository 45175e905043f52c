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
extracted (RC) comes from its extraction with wire resistance and capacitance, with the bias network, detector, multiplexer, level
shifters and logic simulated from their schematics. Figures marked schematic depend on those
blocks. Figures marked model come from the Python model in ``lna/model``, which cascades block
simulations of the same corner. Every simulation is ngspice through ``signoff``.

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

The core supply is switched by an hv PMOS header that is on only while IREF flows. Without the
reference the IP draws under 0.12 uA from VCC 20 us after it has gone. **Removing IREF while VCC is
at 2.75 V overstresses the npn13G2:** the header gate rises only through its pull-up resistor and
the soft-start capacitors, so VCCA stays above 1 V for 7 to 9 us after the bias has collapsed, and
npn13G2 in the bias network and the output stage hold up to 2.39 V collector to emitter, above 1.5
V for 6 to 8 us. Restoring IREF while VCCA is still up gives up to 2.46 V for under 0.1 us.
(Typical, slow and fast transistors at -20 and 85 C; ``signoff sim`` of the ``iref_off`` bench,
extracted (RC) core and schematic bias.) This is the pending row ``vce_max_iref_off``. Power-down
sequences other than removing IREF at 2.75 V have not been simulated.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Least
     - Typical
     - Greatest
   * - VCC
     - 2.25 V
     - 2.5 V
     - 2.75 V
   * - VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - IREF
     -
     - 100 uA
     -
   * - CLK
     -
     - 50 MHz
     -

Each RF port sees a 50 ohm termination and a 50 fF pad. The four locked corners are tt (typical
process, 2.5 V, 27 C), slow_cold and slow_hot (slow process with slow HBTs, resistors and
capacitors, 2.25 V, -20 C or 85 C) and fast_hot (fast process and passives, 2.75 V, 85 C).

Application condition: ground and supply inductance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output stage's signal current returns through the same VSS that the input is referred to,
so inductance between the IP's VSS and the ground of the RF ports feeds the output back to the
input. **With up to 70 pH from the IP's VSS to the ports' ground, and the same in VCC, the S21,
S11, S22, K and delta rows hold at tt and fast_hot only. At 70 pH K falls below 1 with fast or
typical transistors at -20 C, and no bound has been established over every crossing of supply,
temperature and process.** With 70 pH in each, K is 0.57 with fast transistors at 2.75 V and
-20 C, 0.65 with fast transistors at 2.25 V and -20 C and 0.98 with typical transistors at
2.75 V and -20 C. With 50 pH the same cases give 1.62, 1.77 and 2.10 (``signoff sim
benches/outside_ci.toml ground --at lgnd=50p,70p`` at fast_cold and at tt with 2.75 V and -20 C,
circuit of commit 00d79a1, RC extraction of the core). The phase-margin rows were not run with
the inductors. A single bond wire is near 1 nH, so VSS needs many parallel bonds, a flip-chip
bump or a ground shared on chip with the ports' return.

``make ground`` (outside CI, RC extraction of the core, the IP's own decoupling only) puts an
inductor in VSS and one in VCC and runs 20, 50, 100 and 200 pH; the same bench ran at 0 (1 fH),
60, 70 and 80 pH with ``signoff sim benches/outside_ci.toml ground --at lgnd=...``. The table
gives the least K, greatest S11 and S22 and greatest magnitude of delta, each the worse of tt
and fast_hot only. It holds no bound for the cold crossings, where K falls below 1 at 70 pH:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Inductance
     - K, least
     - S11, greatest
     - S22, greatest
     - Delta, greatest
   * - 0
     - 3.63
     - -8.12 dB
     - -9.60 dB
     - 0.958
   * - 20 pH
     - 3.08
     - -7.16 dB
     - -9.12 dB
     - 0.958
   * - 50 pH
     - 2.27
     - -8.25 dB
     - -9.97 dB
     - 0.958
   * - 70 pH
     - 1.07
     - -7.65 dB
     - -9.40 dB
     - 0.958
   * - 80 pH
     - 0.78
     - -7.19 dB
     - -8.98 dB
     - 0.958
   * - 100 pH
     - 0.42
     - -6.28 dB
     - -8.14 dB
     - 0.958
   * - 200 pH
     - -0.23
     - -1.41 dB
     - -3.13 dB
     - 2.04

S21 stays at or above 13.78 dB at every value. The flatness stretch goal (1 dB) is missed from 20 pH
(1.09 dB at tt).

Modes
-----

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

In mode 00 the amplifier runs alone and TEST is open. The other modes serve a production tester
and are described under Test mode below.

Electrical characteristics
--------------------------

The table holds every row of ``signoff/uwb_lna.toml``: the typical value, the least and greatest
over the four corners with the corner that gave them, and the range over the fixed-seed mismatch
samples where they were run. Source names the netlist behind each figure: extracted (RC) (the
drawn core extracted with wire resistance and capacitance, the other blocks from their
schematics), schematic (a figure set by the bias network, detector or multiplexer, simulated
with the RC-extracted core), model, or the logic's gate or
routed netlist.

.. include:: datasheet_figures.rst

Figures from the block configurations and from runs outside CI:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Run
   * - IIP3 at 6 GHz, two tones at 5.9 and 6.1 GHz, -30 dBm each
     - -10.67 dBm at tt, -12.26 dBm at slow_cold (extracted (RC))
     - ``make iip3`` on the circuit and layout of commit 9ec4547
   * - S11 of the input stage alone
     - -7.64 dB worst (slow_hot, extracted (RC))
     - ``signoff run signoff/lna_input_stage.toml`` in the same ``.ci/run``, SIGNOFF PASS
   * - S22 of the output stage alone
     - -9.22 dB worst (slow_hot, extracted (RC))
     - ``signoff run signoff/lna_output_stage.toml`` in the same ``.ci/run``, SIGNOFF PASS
   * - Noise figure of the output stage alone from 50 ohm, greatest in band
     - 7.54 dB at tt, 8.83 dB at slow_hot (extracted (RC)), against the plan's 4.5 dB; pending
     - ``stage2_noise`` in the same ``.ci/run``, at the four corners
   * - Series resistance of the input stage's connections: CIN to Q1's bases; Q1's emitters to
       RE1; CE1 to the emitters and to RE1's foot; CF1 to RF1; any drawn VSS terminal to VSS
     - 0.213, 0.136, 0.128, 0.269, 0.549 and 0.201 ohm against 1, 0.2, 1, 1, 1 and 0.5 ohm
       (extracted (RC), beyond the resistor contact ends); resistor bulks 236 ohm through the
       substrate
     - ``paths`` bench of ``signoff/lna_input_stage.toml``, SIGNOFF PASS
   * - Series resistance of the output stage's connections: CC12 to Q2's base; Q3's emitter to
       RE3; CC2 to Q2's collector and to RE3's foot; CF2 to RF2; COUT to Q4's collector; any
       drawn VSS terminal to VSS
     - 0.332, 0.034, 0.286, 0.133, 0.635, 0.278 and 0.414 ohm against 1, 0.2, 1, 1, 1, 1 and
       0.5 ohm (extracted (RC), beyond the resistor contact ends); resistor bulks 348 ohm through
       the substrate
     - ``paths`` bench of ``signoff/lna_output_stage.toml``, SIGNOFF PASS

The IIP3 row misses its limit at tt, slow_cold and slow_hot and stands in ``signoff/pending``,
with six attempts and the bound in ``doc/attempts/iip3.rst``. The crossings of the specification's ranges
that no locked corner covers are in the design notes. One of them, slow HBTs with fast
resistors and capacitors at 2.25 V and 85 C, gives 12.31 dB of S21 (``make crossings``' S-parameter
part on the circuit of commit 9ec4547, extracted (RC)) and also stands in ``signoff/pending``.

Model
-----

The model takes each block's S-parameters and noise parameters from ngspice at the corner in
hand, with the extracted stages. The blocks are cut from the whole IP at MID and RFOUT, so each
sees its own bias and the idle multiplexer and detector as in the IP. The noise parameters
(Fmin, Rn and the optimum source) come from a least-squares fit of .noise runs at five source
impedances. scikit-rf cascades pad, input stage, output stage, idle detector and pad as noisy
two-ports. A polynomial to the fifth order for each stage, fitted from 2.5 ns single-tone
transients at 6 GHz at three levels on the schematic, is cascaded to the fifth order, and the
IIP3 is read where two tones of -30 dBm each would put it, as the two-tone test does. The model also holds the
single-loop shunt-feedback equations of both stages (``lna/model/equations.py``).

The design equations are set beside the extracted input stage at 6 GHz. In the same block run
ngspice writes the operating point of Q1A, Q1B and Q1C (gm, gpi, gx, the junction capacitances,
power and temperature) and the kit's rbx, re, rbp and overlap capacitances, which we scale to
each device's own temperature. The extraction renames Q1A and Q1B, so their names are found
from the nets and size in ``$SIGNOFF_NETLIST``. RF1, CF1, RC1, RE1, CE1, RB1 and CIN are probed
alone in AC, as the schematic sizes them. The equations then give Zin at RFIN and the NF from a
50 ohm source, with MID in the fixture's own 50 ohm, and the model compares them with the
stage's S11 and its fitted noise parameters. The Zin error is taken as
20 log10(1 + abs(Zeq - Zext) / abs(Zext)), so that a phase error counts too.

.. list-table:: Equations against the RC-extracted input stage at 6 GHz (``signoff sim
   signoff/uwb_lna.toml model --corner CORNER --samples 0``, commit d29f8a3)
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - NF, equations (dB)
     - 2.573
     - 2.332
     - 3.101
     - 2.918
   * - NF, extracted stage (dB)
     - 2.714
     - 2.492
     - 3.323
     - 3.035
   * - Zin, equations (ohm)
     - 56.5 - 57.1j
     - 54.7 - 61.1j
     - 51.8 - 65.1j
     - 57.1 - 53.2j
   * - Zin, extracted stage (ohm)
     - 55.4 - 57.5j
     - 53.2 - 61.6j
     - 50.4 - 64.9j
     - 56.4 - 53.4j
   * - equation_nf_error_db
     - 0.141
     - 0.160
     - 0.222
     - 0.117
   * - equation_zin_error_db
     - 0.122
     - 0.161
     - 0.146
     - 0.082

The equations take in the extracted wires from RFIN through CIN to Q1's bases, from the
emitters to RE1 and CE1 and on to VSS, from OUT through RF1 to CF1, from OUT through RC1 to
VCCA and on both sides of RB1, each beyond the resistors' own contact ends
(``lna.paths``). They also take in the extracted wire capacitances, lumped by net. The VSS
mesh between the stage's VSS pieces, the RISO branch to ISENSE, and the impedance of VB1, VCAS1
and VCCA are left out. So are the noise of Q1C and of the bias cell, and the substrate resistor
of each npn13G2. These account for most of the NF that the equations miss, which is always on
the low side.

.. include:: datasheet_model.rst

The model's noise figure at 6 GHz agrees with the whole IP's .noise on the RC-extracted core to
a few thousandths of a dB, because both see the same blocks. Its IIP3 is held to a two-tone of
the core (bias, both RC-extracted stages, idle detector and multiplexer) by the row
``model_iip3_agreement`` at tt: -10.80 against -10.65 dBm, and -12.37 against -12.24 dBm at
slow_cold (``signoff sim signoff/uwb_lna.toml model_twotone --corner tt,slow_cold``, the circuit
of commit 9ec4547). The model reads low by 0.1 to 0.2 dB because the input stage's own
second-order routes are seen at DC in the single-tone runs and at the 200 MHz beat in the
two-tone. With the third-order term alone it read 0.6 to 1.0 dB high, because at -30 dBm a tone
a fifth-order term already lowers the intercept (``doc/attempts/iip3.rst``).

Curves
------

.. figure:: img/sparam.png

   S21 (left) and S11 and S22 (right) at the four corners, RC-extracted core. The grey band is 3.1
   to 10.6 GHz.

.. figure:: img/noise.png

   Noise figure from 50 ohm at the four corners, the RC-extracted core solid and the model
   dashed (left), and the model's noise figure at 6 GHz over the source resistance (right).

.. figure:: img/iip3.png

   IIP3 over the band from the model at tt and slow_cold (``make iip3-sweep`` on the circuit of
   commit 9ec4547, schematic stages, read at -30 dBm a tone).

.. figure:: img/testpin.png

   Mode 01 reading against S21 at 6 GHz at each corner (large dots) and over the mismatch samples
   at tt and slow_hot (small dots), with the law that the tester inverts (left), and the error of
   the predicted S21 (right).

``scripts/datasheet_plots.py`` makes the plots from the run folders of the whole ``signoff run``
named above, and from the runs of ``make iip3-sweep``.

Layout
------

.. figure:: img/lna_input_stage.png

   lna_input_stage, 151.7 by 77.6 um: CIN on the left, strapped on TopMetal1 straight onto the
   base plate between Q1A and Q1B, which are mirrored about it with Q1C above them; RF1, RC1 and
   CF1 above the cascode; RE1, RISO and the VSS trunk on the right and CE1 beyond the trunk.
   Area 11,766 um2.

.. figure:: img/lna_output_stage.png

   lna_output_stage, 130.6 by 88.9 um: RE3 under Q3, Q4 on Q3 and Q2 mirrored beside them, the
   feedback pair RF2 and CF2 and the VSS plane and spine that every tie, resistor foot and bottom
   plate reaches. Area 11,609 um2.

Both stages join every RF, base, emitter, bypass and coupling connection through via arrays that
fill their overlap (``Block.via_fill`` in ``layout/common.py``).

Each stage passes the kit's DRC and matches its schematic in LVS (``signoff run`` of
``signoff/lna_input_stage.toml`` and ``signoff/lna_output_stage.toml``, SIGNOFF PASS). The images
come from ``make layout-png``.

Test mode
---------

In normal operation (mode 00) the detector is off and TEST is open. The tester applies a
-30 dBm tone at 6 GHz, selects mode 01 and reads the detector on TEST, then selects mode 10 and
reads a voltage proportional to Q1's current. The gain follows from the two readings.

MODE is registered on CLK. When the selected source changes, both switches stay open for two
cycles before the new one closes, so the detector and the current sense are never joined. With
MODE at 01 before reset is released, EN_DET rises on the second CLK edge and SEL_DET closes
two edges later. The testmode bench reads the detector from 45 to 55 ns after SEL_DET closes,
which is 85 ns after EN_DET rose, and the current sense from 100 to 110 ns after MODE moves to
10. The detector wakes within 60 ns of its enable at every corner (``detector`` bench,
schematic).

The detector follows VT ln I0(A/VT) for a tone of amplitude A at its base, and a converting
pair of arrays in the ratio 4 to 1 turns that shift into the reading. The tester's law is the
pair's equation. With VT = kT/q at the test temperature, s the current-sense reading over its
calibration value and A0 the amplitude of the -30 dBm tone into 50 ohm (10 mV), the pair's
fraction u and the reading V01 obey

.. code-block:: text

   VT ln((1 + u) / (1 - u/4)) + 1.25 s W u  =  VT ln I0(t A0 10^(S21/20) / VT)
   V01  =  s Z + 1.25 G s W u

so the tester solves the second line for u and the first for S21. The detector bench fixes the
tap ratio t (0.848), the pair's degeneration voltage W (36.5 mV) and the zero level Z (1.69 mV)
at tt, and the array ratio is set by design. The one calibration at typical sets the
conversion gain G (0.750) and the current-sense reference (15.23 mV) (``make calibrate``, which
writes ``lna/testpin_cal.json``). ``predict_s21_db`` in ``lna/testpin.py`` with the constants of
that file is the reference implementation, and the testmode bench applies it.

The detector's no-tone output is 1.6 mV at tt, set by a copy mirror of 5 over 21 degenerated
units, so that the current-sense reading moves the prediction by only about 0.03 dB for each
percent of Q1's own current error.
