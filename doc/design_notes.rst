Design notes
============

Each entry is a failure met while designing the first cut, with its cause and fix. Figures are
from schematic netlists, from the prototype decks or from ``signoff sim`` at the named corner.

Gain fell 2.2 dB from 27 C to 85 C
  With constant bias currents, S21 dropped from 15.0 dB to 12.8 dB at typical process.
  There were two causes. Q1's gm falls as 1/T, and rsil's +3100 ppm/K raised RE3. We fixed it
  with a Widlar PTAT reference (its resistor in rppd, because an rsil resistor there cancelled
  the PTAT slope) and with RE3 and its replica resistor in rppd. The spread over the four
  corners is now 1.5 dB. As a result the currents are PTAT, which departs from the plan's rule
  of currents within 15 %. Transconductance, not current, is held instead.

First IIP3 was -16 dBm
  Q3's signal current swing was nearly equal to its bias current. Q3 now runs at 5.4 mA with
  17.6 ohm of degeneration, and the stage values were set by a search that maximised the
  two-tone IIP3 under the S21, match and noise limits. ``make iip3`` gives -11.7 dBm at tt
  (schematic, test path as empty stubs), short of the plan's -8 dBm. RE1 ended at 4.6 ohm,
  not the planned 8 to 10 ohm, because stage 2 limits the intercept.

Core header dropped 1.4 V
  A 20 um hv PMOS header had about 400 ohm on. It is now 1200 um (about 6 ohm).

VCAS2 sagged to 1.22 V and Q3 nearly saturated
  QR2's collector loaded the cascode divider. QR2 now has its own 9.1 k resistor from VCCA.

Q1 ran at 0.41 mA
  The mirror and detector-sink bases shared RCOMP1 with the replica. Each now has its own
  compensation resistor.

Q2 saw more than 1.5 V without IREF
  The core, the replicas and the detector sit behind an hv PMOS header whose gate is pulled
  down only while IREF flows. With IREF off, every npn13G2 stays at 0.68 V or less (headroom
  bench, tt, 2.75 V, schematic).

Logic bench saw no lna_test_ctrl in the simulated netlist
  The bench compares the cells of the gate netlist it simulates in Icarus with those in the
  netlist that signoff simulates, and signoff hands over a file that only includes the logic
  netlist. The check now reads included files as ngspice does.

Detector read 0.3 mV where it should read 10 mV
  In the whole-IP testmode run the detector had about 50 ns between its enable and the reading
  window, and it needs about 100 ns to wake. vbase rose over 60 ns, and the reference array's
  8 pF of emitter capacitance pulled its collectors down to 0.5 V while the PMOS mirror diodes
  charged it. The same wake-up put 2.1 V across the detecting array (headroom bench, 2.75 V).

Detector redesign for a fast wake
  Several failures were met on the way to a detector that wakes in about 45 ns (block bench,
  four corners, schematic).

  * The tail ran five to eight times its current at wake, because MTAILREF's gate sat on vbase
    while vbase was still charging the tap and the bases. The array bases now come from their
    own node, vbb, and vbase carries only light loads.
  * Feeding the bases from the mirror node was tried. The charging current of the tap and the
    emitters then passed through the mirror diodes and was copied into diff, so it was dropped.
  * The detecting base had 2 k with 0.6 pF and the reference base 500 ohm with 0.4 pF, so the
    rising base bias showed as a differential error of tens of mV. Four copies of the tap
    capacitor now sit on the reference base, which gives both bases the same time constant.
  * vbb had about 3 pF behind its base resistors on a 20 uA diode, a time constant near 25 ns
    that DET followed. The diode now runs at 120 uA, which costs 0.2 mA of supply current.
  * The collector nodes rose with the rail through their mirror gates while grounded emitter
    capacitors held the emitters low, which put 2.1 V across the detecting array. Part of each
    emitter capacitor now goes to the rail, QDET has a 2.5 k collector resistor and the header
    gate has 10 k in series. The peak is now 1.23 V at fast_hot and 2.75 V.
  * 300 ohm of load with the multiplexer's 200 ohm into the meter's 20 pF took 46 ns to settle
    to 1 %. The load is now 100 ohm behind a 1:9 output copy.
  * A 0.25 pF emitter capacitor let the emitter follow about a fifth of the base swing in large
    signal, where a small-signal estimate gave under 1 %, and the reading fell by 30 %.
  * A script that placed the new sink transistors put their pins on two QDET emitters, and
    xschem merged those emitters into vbb. xschem exited with code 10 and printed nothing while
    the netlist looked complete. The pins were moved apart, and the netlist now has every
    QDET and QREF on its own array's collector, base and emitter nets.

MODE changed on the rising CLK edge
  The testmode bench switched MODE at 30 ns and 150 ns, which are rising edges of the 50 MHz
  clock, so the capture cycle was decided by the simulator. MODE now moves on falling edges,
  and mode 01 is set through reset so the detector wakes while the break-before-make runs.

A failed prediction hid the supply power
  The testmode post stopped at the first figure it could not make, so the power row had no
  value when the detector read below its zero level. The post now prints the readings and the
  power, and it leaves out only the prediction, whose rows then fail for want of a figure.

Transient gain read 0.55 dB under S21
  At -30 dBm per tone the three-tone peak (about -20.5 dBm) came within 1 dB of the input
  compression point, so the function bench read 12.7 dB at slow_hot where S21 is 13.35 dB. The
  tones are now -40 dBm each, which gives 13.28 dB at slow_hot (``function``, schematic).

Open in this revision
  The whole-IP runs at the four corners give 12.7 dB of transient gain at slow_hot, the
  detector's followers reach 2.30 V while its header turns on (fast_hot, 2.75 V), and the
  test-pin prediction is 2.6 dB off at tt, because its calibration still comes from the
  detector bench. The output stage alone has a noise figure of 6.9 dB from 50 ohm at tt and
  8.3 dB at slow_hot (``stage2_noise``, schematic), against the plan's 4.5 dB. The whole-IP
  noise figure still met 5 dB (4.5 dB at slow_hot, with the test path as stubs).
  CPU time at tt was 3 min for ``function`` and about 7 min for ``headroom`` on a loaded
  machine. One ``testmode`` mismatch sample passed 30 minutes.
