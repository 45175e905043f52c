Design notes
============

Each entry is a failure met while designing, with its cause and fix. Figures are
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

The detector departs from the plan
  The plan has a detecting and a reference follower feeding a separate degenerated pair. In the
  first cut the two unit arrays are the pair themselves: the tone drives the 24 detecting
  units' bases, their emitters are held by a capacitor, and the rise of their mean Vbe moves
  current from the 96 reference units through rsil degeneration. This leaves one set of
  matched arrays instead of two, so fewer offset sources and fewer HBTs, and the law
  VT ln I0(A/VT) applies at the pair's input unchanged.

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

Function at slow_hot ran for over 20 minutes
  With the detector off, the redesigned base-bias node vbb had no path to any supply, so the
  operating point needed gmin stepping and the mode 00 transient took about six times longer
  than with vbb defined (3 ns of the slow_hot function run, 153 s against 26 s). An hv NMOS
  now grounds vbb while EN_N is high.

Emitter hold traded against the wake
  The redesign first used 0.25 pF on the detecting emitter, which woke in 43 ns but cut the
  reading at 45 mV from 6.1 mV to 4.6 mV. The testmode bench gives the detector 85 ns between
  its enable and the reading, so the emitter capacitors went back up to 1 pF. The reading is
  6.1 mV again, the wake takes 46 to 56 ns and the peak VCE is 1.15 V at 2.75 V
  (``detector`` bench, four corners, schematic).

Current-sense reading still moving in its window
  500 ohm of isolation behind the 20 pF meter gave a 10 ns time constant, and the switch's
  charge kicked TEST 3 mV high, so the mode 10 reading was still falling 40 ns after the switch
  closed. RISO is now 200 ohm, and the reading is within 10 uV of its final value 35 ns after
  the switch closes (``testmode``, tt, schematic).

QR2 sat at 1.45 V
  The stage-2 follower replica had 9.1 k from VCCA and sat at 1.40 V at tt and 1.45 V at
  fast_hot with 2.75 V, which left 50 mV to the limit. Its collector resistor is now 15 k, and
  the largest VCE in the IP is 1.40 V, on Q2 under the tone (``headroom``, fast_hot, 2.75 V).

Test-pin prediction over mismatch at slow_hot
  In the ``signoff run`` of commit 0c73d46 (schematic), after the calibration at tt, the
  prediction is within 0.39 dB at the four corners, and within
  0.65 dB over ten mismatch samples at tt. At slow_hot the ten samples give a mean error of
  -0.33 dB with a spread of 0.51 dB one sigma, and one sample misses 1 dB (1.06 dB). Part of
  the spread follows the current-sense reading (correlation -0.48 in this run, -0.86 in an
  earlier run whose mismatch draws differed). The law scales the detector's zero and
  degeneration by that reading, which is right for a shift of the shared reference but wrong
  for Q1's own bias mismatch, which moves the reading by 4 to 5 % one sigma. The detector's own
  offset was 0.92 mV one sigma over ten samples at tt (``detector`` bench, ``det_offset_mv``,
  run before the vbb pull-down was added). This row stays open.

Output stage set the IIP3
  On the first cut the IM3 on MID sat 49.7 dB under the tones and on OUT 38.4 dB under them
  (core two-tone deck, tt, schematic), so about three quarters of the output IM3 came from the
  output stage. Moving VCAS2 by 0.15 V either way or halving CC12 changed IIP3 by under 0.1 dB,
  so neither the cascode's headroom nor the beat on MID was the cause. RL2 is now 150 ohm, RE3
  19 ohm and RF2 330 ohm, which gave 1 dB at tt and slow_cold. The attempts, including one that
  failed badly, are in ``doc/attempts/iip3.rst``.

A current bleed into the cascode made IIP3 4 dB worse
  Feeding 2.7 mA into Q3's collector from VCCA let RL2 rise to 300 ohm, but Q4 at half the
  current let its emitter swing 43 mV with IM3 only 12 dB down, and IIP3 fell to -15.1 dBm at
  tt (core two-tone deck, schematic). The bleed was dropped.

MIM bottom plates took 0.8 dB of S21 at slow_hot
  With estimates of the five RF bottom plates (about 0.165 fF per um of perimeter, so 38 fF for
  58 x 58 um) added to the schematic, S21 at slow_hot fell from 13.34 to 12.52 dB, S11 rose to
  -6.55 dB and NF to 5.0 dB (core deck, schematic). Each plate cost 0.1 to 0.2 dB. The interstage
  and feedback MIMs shrank (CC12 to 1.2 pF, CF1 and CF2 to 0.7 pF, COUT to 2.5 pF), Q1C and Q4
  shrank to Nx=5 and Nx=6, and a 3.5 pF bypass across RE1 (CE1) lets the degeneration fade above
  about 5 GHz. CE1 alone gave 1 dB of S21 and 0.6 dB of NF at slow_hot for 0.5 dB of IIP3 at tt.
  With Q1 10 % up and RF1 at 360 ohm, the extracted core gives 13.66 dB at slow_hot
  (``signoff sim sparam``, extracted, commit d4a25d0).

Lighter load made the input match worse
  The input stage's block bench first loaded it with the output stage's schematic, which has no
  wire loads, and read S11 of -6.6 dB at slow_hot where the whole IP read -7.4 dB. The shunt
  feedback gives Zin an inductive part as the stage's gain rolls off, and a lighter MID rolls off
  later. Each block bench now loads its stage with the other stage as drawn (``make extracted``).

Temperature limiting function received NaN
  ngspice prints this once in every operating point, followed by gmin stepping. The first Newton
  step starts with every node at 0 V, where each npn13G2 dissipates nothing and the self-heating
  limiter of its model divides zero by zero. A lone npn13G2 with 0 V across it shows the same, and
  with 0.8 V across it neither message appears. Gmin stepping then converges, so we leave it.

Input pair's base taps ran to Q1A's collector
  The first input-stage layout shorted FBI to E1 in LVS. Q1A is drawn mirrored and its pin bars
  were read after the mirror, so the taps meant for its base bar crossed its emitter stubs. The
  script now reads pin bars in the PCell's own order and transforms them afterwards.

F2 merged with IN in the output stage
  LVS joined F2 to IN in the first output-stage layout, because F2's TopMetal1 run to CF2 crossed
  CC12's top plate. CF2 now sits above CC12 and is reached from above it.

Extracted core lost 0.47 dB of S21 at slow_hot
  With the core as first drawn (first-cut sizes), S21 at slow_hot fell from 13.53 dB on the
  schematic without wire loads to 13.06 dB extracted. Removing the extracted capacitance net by
  net put 0.28 dB at the input node, where the bottom plates of CIN and CF1 added 45 fF, 0.12 dB
  on RFOUT (COUT's bottom plate), 0.08 dB at the output stage's input and 0.05 dB on its OUT. The
  bottom plates of CIN, CF1, CC12 and CF2 moved off the bases of Q1 and Q2, onto RFIN, F1, IN and
  F2, which gave back 0.06 dB.

Headroom bench probed Q1A and Q1B by name
  The extraction renames devices that share all their nets, so @q...xq1a failed on the drawn core.
  Q1's and Q3's collector currents now come from node voltages across RE1, RISO, RB1, RE3, RE2,
  RC2 and RB2, each valued by a kit copy biased in the deck, and the post checks each copy's size
  against the netlist. On the schematic at slow_hot the new currents agree with the device probes
  within 0.01 %.

RF1 fault no longer reached the drawn core
  tests/faults/rf1_half_width.patch narrows RF1 in the schematic, but with build = "make netlist"
  the extracted core kept the old RF1. The layout reads RF1's width from the netlist, so the
  fault's build is now "make netlist layout".

S21 spread over mismatch came mostly from the bias
  Over ten fixed-seed samples at slow_hot the first cut's S21 ran from 12.46 to 13.84 dB (sigma
  0.40 dB, ``sparam``, schematic). Raising one instance's area by 10 % at a time showed that the
  Widlar pair (0.21 and 0.18 dB) and the Q1 replica (0.16 dB) mattered as much as the core's own
  Q3 (0.17 dB), because each replica set its current through an undegenerated Vbe. QA and QB are
  now 16 unit instances a side, QR1 is eight units, and the mirror PMOS are 80 by 2 um, since MOS
  mismatch alone gave 0.15 dB of sigma. On the extracted core the ten samples now run from 13.36
  to 14.14 dB (sigma 0.22 dB, ``signoff sim sparam --samples 10``, commit d4a25d0). Splitting Q3
  into five Nx=2 and Q1 into four Nx=5 took the schematic's sigma to 0.14 dB, and is left for a
  later layout revision because the row holds without it.

Replica units changed the temperature slope
  Eight QR1 units lower its Vbe by VT ln 8, which an rppd in its emitter takes up. The Widlar
  current falls short of PTAT at 85 C, so that drop lagged and VB1 ran 3.6 mV low at slow_hot,
  with Q1 4 % low. Splitting QR2 was worse: its current follows Vbe through its bleed, and VB2
  fell 11 mV at slow_hot, which cost 0.3 dB of S21. QR2 and QR3 stay single units, and RR1 is
  rsil beside the rppd RX1, which holds VB1 within 1.5 mV of the first cut from -20 to 85 C.

IREF stepping on put 2.6 V on Q4
  The header gate was pulled down within nanoseconds, and VCCA rose in about 15 ns while the
  cascode bases lagged on their 30 ns filters. Q4 reached 2.62 V at tt (``powerup``, schematic,
  first cut). MG is now a 23 uA sink degenerated by 10 k, a 5 pF Miller capacitor from the gate to
  VCCA sets the ramp, and 20 pF from the gate to VCC holds the header off through a 50 ns VCC
  edge. VCCA now comes up in about 2 us, and the largest VCE over the four power-up cases is
  1.33 V at slow_hot (``powerup``, schematic, commit 2cba2ab).

A large gate pull-up let the reference leak turn the header on
  A first soft start used a 1 Mohm gate pull-up with 100 k in MG's drain. The reference's 1 Mohm
  leak put 0.64 V on the IREF pin, MG conducted enough to pull the gate 1 V below VCC, and VCCA
  reached 2.73 V with no bias. With the resistor in MG's source and a 150 k pull-up, the leak
  leaves VCCA at 0.36 V and every VCE under 0.72 V.

Replicas saw the whole core supply while the bias started
  At slow_cold, QR1 and QR3 reached 1.58 V while VCC passed about 1.6 V. The mirror sat in triode
  and pulled NREF1 and VB2 up to VCCA before the replica bases reached two Vbe, and the 5 k and
  10 k dropping resistors dropped nothing without current. They are now diode-connected npn13G2
  (QDR1, QDR3), which still drop about 0.6 V at microamps.

Test-pin prediction over mismatch followed the current sense
  In the ``signoff run`` of commit 0c73d46 the law's rms error over ten samples was 0.36 dB at tt
  and 0.59 dB at slow_hot, against an S21 spread of 0.40 and 0.41 dB. Runs of the bias network,
  core and detector without the logic (ten fixed seeds, schematic) showed that the tone response
  follows the pair's equations within 0.05 dB once a part's own zero level and degeneration
  voltage are known. The zero level was 3.7 mV at tt and 5.5 mV at slow_hot, and the law scales it
  by the current sense, which Q1's own mismatch moves by about 4 % one sigma. The copy mirror is
  now 5 copies over 21 diodes of 20u/1u units over 12 k each, which puts the zero at 1.6 mV and
  cuts the law's leverage on the current sense from 0.060 to 0.034 dB per percent at slow_hot.
  In the ``signoff run`` of commit 2a623a4 (extracted core) the law's rms error over ten samples
  is 0.18 dB at tt and 0.25 dB at slow_hot, against an S21 spread of 0.21 and 0.20 dB, with the
  worst sample at 0.35 and 0.45 dB. The samples read high on average (0.10 dB at tt, 0.16 dB at
  slow_hot) while the nominal runs do not, and the cause is not found.

Calibration took the detector's constants from an ideal bias sink
  The detector bench fed IBIAS from an ideal 20 uA mirror, while the IP's bias network gives
  about 16.5 uA at tt. The calibration's zero level and degeneration voltage were therefore 21 %
  above the IP's, and the fitted conversion gain absorbed the difference at tt only. The bench
  now hangs the detector on lna_bias with both core stages loading it, and reads 1.61 mV and
  34.9 mV, within 0.1 % of the IP (``detector``, tt, schematic).

Detector bench stopped at 101 ns
  With the core in the detector bench, the transient stopped with "timestep too small" at
  101 ns, the corner of the staircase's second step, with gear at maxord 2, with an 8 ps maximum
  step and with a 1 ohm sense resistor in place of the 0 V source. Moving the staircase's corners
  0.5 ns later cleared it (``detector``, tt, schematic).

make calibrate passed over a failed run
  The target ran testmode in the project configuration, which exits non-zero for a missed row as
  well as for a failed run, so it carried ``|| true`` and relied on a missing readings file.
  Testmode now also stands in benches/outside_ci.toml, which has no rows, and the target runs it
  there with the detector bench, so its exit code is the runs' own.

Supply power over mismatch
  Over the ten testmode samples at tt the supply power runs from 23.11 to 25.68 mW (sigma
  0.62 mW), against 21.8 to 26.14 mW on the first cut (``signoff run`` of commit 2a623a4).

Crossings outside the locked corners
  ``make crossings`` runs the cases that no locked corner covers, on the extracted core and the
  schematic of the rest (commit 2a623a4, run once outside CI).

  .. list-table::
     :header-rows: 1
     :widths: 40 12 12 12 12 12

     * - Case
       - S21 (dB)
       - S11 (dB)
       - S22 (dB)
       - NF (dB)
       - VCE (V)
     * - fast_cold: ff, bcs passives, 2.75 V, -20 C
       - 15.11
       - -8.81
       - -10.39
       - 2.88
       - 1.35
     * - fast_hot_low: ff, bcs passives, 2.25 V, 85 C
       - 13.76
       - -8.14
       - -10.59
       - 4.01
       - 1.06
     * - ss and wcs HBT with bcs resistors and capacitors, 2.25 V, 85 C
       - 12.48
       - -7.49
       - -10.25
       - 4.85
       -
     * - ff and bcs HBT with wcs resistors and capacitors, 2.75 V, -20 C
       - 16.16
       - -8.90
       - -9.48
       - 2.57
       -

  The slow-HBT case with fast passives misses the S21 limit by 0.52 dB. Low-end resistors lower
  RL2 and RC1 and with them the gain, while the slow HBT has its lowest ft at 85 C. It is not
  mended in this revision and stands in ``signoff/pending``, with its analysis and attempts
  below. The level shifters at VDD 1.08 V and VCC 2.75 V (ss, -20 C) switch within 3.8 ns,
  reach 2.75 V and 0 V, and stay off while VDD is low (``level_shifter`` bench, schematic).

  Run again on the RC extraction of the core as redrawn for its series resistance
  (``make crossings`` at commit 5b1e7dd, the headroom part with the deck of the next commit):
  S21 of 14.81, 13.66, 12.38 and 15.90 dB, S11 of -8.64, -8.14, -7.46 and -8.88 dB, S22 of
  -10.17, -10.31, -9.98 and -9.28 dB and NF of 2.97, 4.08, 4.93 and 2.66 dB, in the order of the
  table; VCE 1.35 V at fast_cold and 1.06 V at fast_hot_low. The level shifters switch within
  3.8 ns at shifter_stress.

  With Q3 at 5.4 mA, the cascode base at 0.72 of VCCA and RL2 at 135 ohm (circuit of commit
  9ec4547), the S-parameter part gives 12.31 dB of S21 at the slow-HBT crossing, and the
  headroom part (commit 251049c, extracted (RC) core, schematic bias) again 1.35 V of VCE at fast_cold and 1.06 V at fast_hot_low.
  Under the tone, Q3's and Q4's base-collector peaks are -0.20 and 0.22 V at fast_cold and 0.10
  and 0.34 V at fast_hot_low (ff, 2.25 V, 85 C). Q4's 0.34 V is inside the 0.4 V to which an
  npn13G2 stays on its Early line at 85 C (``doc/attempts/iip3.rst``), so it is not in soft
  saturation; no row covers this crossing. The level-shifter part was not run again: no change
  since 5b1e7dd reaches the shifters.

Output stage alone from 50 ohm
  The ``stage2_noise`` bench (the output stage alone, driven from a noiseless 50 ohm source,
  extracted core) gives 7.50 dB at tt and 8.78 dB at slow_hot, greatest in band (``signoff
  sim`` of commit 6310db7), against the 4.5 dB that the plan budgeted after finding 7 of its
  review. The input stage's available gain carries it, and the whole IP's NF stays at 4.36 dB
  at worst, but the output stage is the larger share of the noise at 10.6 GHz. Nothing was
  changed for it.

Later subcircuit definitions are ignored
  ngspice keeps the first definition of a subcircuit and ignores later ones with only a
  warning, so a schematic included after ``$SIGNOFF_NETLIST`` leaves the extracted core in
  place without any error. The model's transient decks include
  ``build/xschem/lna_input_stage.spice`` and ``lna_output_stage.spice`` first, and their logs
  show the extracted definitions ignored (``tone_model``, tt).

Short transients overstated the low-level compression
  In 2 ns single-tone runs of the input stage, a3 read 36, 25 and 20 at 10, 20 and 40 mV EMF
  (tt, schematic), and at 5 ns 20.5, 19.6 and 17.7, because the bias was still settling. The
  model now takes a1 from a 2 mV run in the same window and fits a2 and a3 at 30 and 60 mV, in
  2.5 ns runs. Going from 3 ns to 2.5 ns moved IIP3 by under 0.04 dB.

A three-level fit followed its top level
  Levels of 40, 80 and 120 mV gave the input stage an a3 of 0.2 at slow_hot, an intercept of
  +16.8 dBm. Its gain falls 1.75 % at 110 mV and 4.6 % at 140 mV, so the fifth-order term took
  over the fit. The levels are now 2, 30 and 60 mV, near the two-tone test's own
  (``tone_model``, slow_hot, schematic).

The model's IIP3 reads above the two-tone figure
  The cascade gives -10.52 dBm at tt and -11.71 dBm at slow_cold, against -11.06 and -12.65 dBm
  from the two-tone run of the same schematic core (``twotone --schematic``). The same
  single-tone runs fitted from source to RFOUT in one piece give -10.06 and -11.28 dBm, so the
  gap comes from single-tone against two-tone behaviour at 6 GHz and not from the cascade. The
  2 a1 a2 b2 term (about 23 % of c3) is an upper estimate, because CC12 blocks its DC route.

Design equations of the shunt-feedback stages
  ``lna/model/equations.py`` holds single-loop forms derived from "Design of a SiGe HBT UWB
  Low-Noise Amplifier Based on a Darlington-Cascode Structure", Section 1.1, whose loop closes
  through two transistors. With gm' = gm/(1 + gm RE), Zin = (RF + ZL)/(1 + gm' ZL),
  Zout = (RF + Rs)/(1 + gm' Rs) in parallel with the collector resistor and
  Av = -(gm' RF - 1) ZL/(RF + ZL). The device's input noise voltage enters as
  en^2 (1 + Rs/RF)^2, and the feedback resistor adds about Rs/RF to the noise factor. The
  paper's equation (11) adds en^2 and en^2 Rs^2/RF^2 as uncorrelated powers and drops the
  cross term. For lna_input_stage at tt (schematic, RF1 364.5 ohm, 159.5 ohm and 11.6 fF on MID)
  ``lna.model.input_equations.predict`` gives Zin = 51.26 - 23.91j ohm against 51.54 - 24.15j
  ohm from AC (0.06 dB as the model row measures it), and NF 2.59 dB against 2.68 dB from .noise
  (``tests/test_model_equations.py``, working tree).

Q1C's emitter impedance and Cmu's feed-forward set the phase of gm'
  A first cut of the input stage's prediction took the cascode's emitter as 1/gm and left out
  the signal that Cmu carries from the base into C1. With 50 ohm on MID it read Zin 0.31 dB off
  on the schematic at tt. The node voltages of that deck showed C1 swinging -1.16 times the base
  against -0.73 predicted, since Q1C's own re (5.7 ohm at Nx=5) adds to its 8.9 ohm 1/gm, and
  the gm' implied by the simulated gain was 0.0716 + 0.0035j S against 0.0717 + 0.0076j S. With
  both in, the same deck reads 0.13 dB.

ngspice puts VBIC's rbp noise across re
  In ngspice's VBIC the thermal noise of the parasitic base resistance rbp is injected between
  the internal and external emitter, across re, and not between BP and CX. Its share of the
  extracted input stage's output noise at 6 GHz was 1.3 times that of re in the per-generator
  .noise listing (tt, model block fixture, 50 ohm source), which matches re^2/rbp for Nx=10
  (2.85 and 2.2 ohm). The design equations therefore add 4kT re^2/rbp in series with the
  emitter, so that they describe what the simulator computes. Without it the first cut of the
  equations read NF 0.28 dB below the stage at tt (model bench, RC extraction).

A DC-coupled test load saturated Q1C
  In the deck that checks the equations on the input stage, a 159.5 ohm load on MID without a
  blocking capacitor put 0.86 V forward across Q1C's base-collector junction. A 1 nF blocking
  capacitor fixed it.

Power grid refused a 40 um core
  The first ``logic_flow`` run (die 80 x 80 um, core 40 x 40 um) stopped in pdngen with
  PDN-0185. The platform's TopMetal1 and TopMetal2 straps start 13.6 um into the core and need
  40 um more, so the core must be at least 53.6 um each way. The core is now 54.24 x 56.70 um,
  20 um inside a 94.56 x 99.54 um die, where the ring fits, and the 43 cells fill 22 % of it.

Logic flow figures voided for an unread netlist
  In the first ``signoff sim`` of ``logic_flow`` the command never read ``$SIGNOFF_NETLIST``, so
  signoff left all three rows unmeasured. The bench now converts the lna_test_ctrl subcircuit of
  that netlist to Verilog and proves the routed netlist equal to it from reset in Yosys (SAT
  induction with the kit's Liberty as cell models), after checking that every register takes
  CLK directly and resets to 0.

The router left violations without failing the flow
  A probe run stopped after the first detailed-route iteration ended with two Metal2 shorts,
  yet the route step exited 0 and wrote its database. The bench therefore counts the markers in
  the router's DRC report and requires the last count in the router's log to agree, rather than
  trusting the flow's exit status.

The stock flow's netlists and make logic
  Both netlists come from rtl/lna_test_ctrl.sv with the kit's typical Liberty, but the stock
  flow maps with its ABC speed script and ``make logic`` with Yosys's default abc call.
  ``make logic-flow`` at commit dcec97c gives:

  ======================  ==========  ==============  ===========
  Cells                   make logic  flow synthesis  flow routed
  ======================  ==========  ==============  ===========
  sg13g2_dfrbpq_1                  8               8            8
  inverters                        3               3            3
  other logic gates               14              20           20
  buffers (port, clock)            0               0            9
  hold delay cells                 0               0            3
  total                           25              31           43
  area (um2)                   549.8           607.8        727.5
  ======================  ==========  ==============  ===========

  The netlists differ. The flow's synthesis uses more two- and four-input NOR gates and some
  drive-2 cells, and routing adds six port buffers, three clock-tree buffers and three
  sg13g2_dlygate4sd3_1 for hold on MODE and RST_N. The eight registers are the same, and Yosys
  proves both flow netlists equal to ``make logic``'s from reset by 3-step induction. The
  whole-IP benches keep simulating the ``make logic`` netlist, and every ``logic_flow`` run
  proves the routed netlist equal to it.

S21 at the slow-HBT crossing followed the resistor sheet
  With ss and a wcs HBT against bcs resistors and capacitors (2.25 V, 85 C), S21 at 3.1 GHz fell
  from 13.66 dB (slow_hot) to 12.48 dB, a full decibel of it in the first stage (``sparam``,
  extracted core, commit 6310db7). RF1 at the low sheet accounts for 0.89 dB and RC1 for
  0.33 dB, while Q1's current rose only 4 % against RC1's 17 % fall, because RE1's drop is the
  replica's drop less a fixed Vbe difference of about 85 mV. No change that keeps every locked
  margin was found, so the case stays pending with three attempts in
  ``doc/attempts/crossing_slow_hbt_fast_passives.rst``.

Q1's replica resistor in rppd lost the current at 85 C
  RR1 in rppd with its 27 C value took Q1 13 % down at slow_hot and S21 there to 13.18 dB,
  because the rsil TC is what keeps the replica's drop up where the Widlar current falls short
  of PTAT (``sparam``, extracted core). Sized to hold slow_hot, it put 1.7 mW more on the supply
  at tt, and with the old calibration it moved the test-pin prediction error to 0.55 dB at
  fast_hot. RR1 stays rsil.

A wider RE1 bypass bought the crossing with IIP3
  CE1 at 76 um square with RF1 at 2.755 um and RF2 at 2.235 um gave 13.17 dB at the crossing and
  more margin on every RF row at every locked corner, but IIP3 at tt fell from -11.11 to
  -12.53 dBm (``twotone``, extracted core). Q3 5 % up won back 0.46 dB for 0.82 mW. The change
  was not kept.

KLU stopped mismatch samples at their operating point
  The transient benches (testmode, function, headroom and powerup) moved to the KLU solver, which
  gave the same figures with about a fifth less CPU. In the first CI run with it, testmode at
  slow_hot sample 10 stopped with "Transient op failed, timestep too small" after singular-matrix
  warnings on an hv PMOS source node in the bias network and on the detector output (clean-clone
  ``.ci/run`` of commit dbba8aa). A 1 Tohm shunt on every node mended that sample, but sample 4
  then failed the same way (``signoff sim`` of testmode, all corners and samples, commit
  242609b with the shunt), while the default solver converged on both. testmode went back to the
  default solver for a revision. function, headroom and powerup kept KLU, which passed at every
  corner in that CI run.

  The failures start in the first Newton step from 0 V, where the npn13G2 self-heating limiter
  returns NaN (see above). The default solver recovers through gmin stepping, and KLU carries the
  NaN on. We ran the operating points of the 24 testmode decks of the clean-clone ``.ci/run`` of
  commit 7bd0567 with KLU. KLU alone failed sample 10, a nodeset on VCCA failed samples 2 and 3,
  and gmin at 10 pS failed sample 4. gmin at 100 pS passed all 24, so testmode runs on KLU with
  it. It raises Q1's current by 0.15 % and S21 at 6 GHz by 0.005 dB at tt against the default
  gmin, and the test-pin law was calibrated on the new deck.

  After issue 13's bias change tt sample 5 stopped the same way, with "trouble with" the stage 1
  replica diode xqdr1. A 1 Tohm shunt on every node let it through but stopped tt sample 1 at
  30 ns on the detector's sink QDET. A KLU operating point does not start from an earlier
  default-solver one in the same deck, nodesets on the bias nodes did not help, and ngspice's
  operating point by transient with the supplies ramped found tt sample 5 with the core header
  off (0.02 mW), which the post refused. A run that falls back to the default solver after a
  failed KLU operating point still logs the failure, and signoff counts the run as failed. The
  default solver alone converged but took 40 % more time, which CI cannot spare. We then ran
  the operating points of CI's 24 testmode decks with KLU at several gmin (each deck's AC
  analysis alone, by hand): 100 pS failed tt sample 5, 150 pS slow_hot sample 1, 200 pS tt sample
  5, 300 pS fast_hot, slow_hot and slow_hot samples 2 and 7, and 1 nS slow_hot sample 10, while
  500 pS passed all 24. testmode runs at 500 pS, and the law was calibrated again on it. The
  choice is empirical, and a change to the circuit can call for another value.

The RE3 fault stalled the model's tone runs
  With RE3 planted at twice its length, the input stage's 2.5 ns tone run at fast_hot took
  459 s in the fault check of the first CI run with the model (clean-clone ``.ci/run`` of commit
  dbba8aa) and ran past the runner's 600 s limit when repeated, with no error and a normal
  number of time points, so Newton was stalling at each step. A 1 Tohm shunt on every node
  (``.option rshunt=1e12``) brought the same deck to 25 s and leaves the model's figures at tt
  unchanged to the printed digit, so both tone decks carry it.

The testmode run set the CI time
  The 24 testmode runs took 170 of the 229 one-core minutes of the spec check (clean-clone
  ``.ci/run`` of commit 7bd0567), and a profile of its first 30 ns put two thirds of each time
  step in the logic's 25 cells. The step is held at 10 ps by the 6 GHz tone, so only a shorter run
  or a cheaper step could help. Reset is now released before the first CLK edge instead of at
  25 ns, which brings every event 20 ns earlier, and the run ends at 210 ns instead of 230 ns.
  With KLU as well (see above), the clean-clone ``.ci/run`` took 24.5 minutes on commit ec29d31
  and 24.4 minutes on commit d35513b.

Detector read before it had woken at slow_hot
  Commit ec29d31 also moved MODE to 10 at 80 ns and read the detector 28 to 38 ns after SEL_DET
  closed, 68 ns after its enable, so the run ended at 190 ns. At slow_hot the detector was still
  falling then, and it read 8.737 mV where it settles at 8.703 mV, which moved every slow_hot
  prediction about 0.025 dB up and the law's rms error over the ten slow_hot samples from 0.25 to
  0.27 dB (the ``.ci/run`` of ec29d31). The reading is back at 85 to 95 ns after the enable,
  where it is 8.705 mV and the rms error is 0.25 dB again (the ``.ci/run`` of d35513b).

The model fault waited on one corner
  With RE3 planted, every operating point of the block deck took about 8 s at slow_hot instead
  of 2 s, and the model bench took 169 s there (``signoff sim`` of model at slow_hot on the
  patched copy). The fault check reruns the model at every corner, two at a time, so it took
  5.3 minutes. The block deck is now split in two, one with the S-parameter runs and the input
  stage's noise and one with the output stage's and the detector's noise, and the two run side
  by side with the tone runs (the whole-IP deck follows the first). The model bench then takes
  75 s at slow_hot with the fault and 30 s at tt without it, and its figures at tt are the same
  to the printed digit.

Via stacks hid 11 ohm in each RF connection
  The core as drawn at commit 59c5f45 joined every RF connection through a kit via stack at its
  defaults, 2 x 2 cuts on Via1 to Via4 and one TopVia1 cut, about 11 ohm at the kit's typical
  9 ohm a cut, and the capacitance-only extraction saw none of it. Extracted with resistance
  (``parasitics = "rc"``, commit 6754ef1), the same layout gave 10.51 dB of S21 and 5.37 dB of NF
  at tt (``signoff sim`` of sparam and noise at tt), against 14.47 and 3.54 dB with capacitance
  only. Both stages are drawn again around via arrays that fill each overlap
  (``Block.via_fill``), TopVia1 arrays under the MIM straps, a base plate between Q1A's and Q1B's
  base bars strapped straight to CIN, RE3 under Q3, and one metal VSS that every tie, resistor
  foot and bottom plate reaches. On the RC extraction of the redrawn core S21 is 14.29 dB and NF
  3.63 dB at tt, and 13.57 dB and 4.46 dB at slow_hot (``signoff sim`` of sparam and noise,
  ``--samples 0``).

Magic left unlabelled inner nets without resistance
  Magic's resistance extraction gave no wire resistor on an unlabelled net that joins npn13G2
  terminals, and said nothing: the net came back whole, with every terminal on one node. The
  inner nets that the path rows need (E1, e3, c2, b3, f2, out) carry bare texts on metal with no
  pin box, so they stay inner nets for LVS and Magic extracts them. C1 and C3, which join only
  npn13G2 terminals, still come back whole, and no path row runs on them. ``lna.paths`` fails on a net that comes back whole with terminals
  of several devices. Even labelled, each npn13G2 terminal lands on its label's node (signoff's
  pex note says that it extracts no resistance in the wires to an npn13G2), so the labels sit on
  the metal that joins the device pins. This stands in ``signoff/pending`` as a tool row.

Resistor contacts set a floor under two paths
  Measured to the resistor's terminal, Q3's emitter to RE3 read 0.259 ohm against 0.2 ohm and
  CF2 to RF2 2.885 ohm against 1 ohm, and more vias could not move them: RE3's row of poly
  contacts and RF2's few contacts at 2 um width carry most of it. The kit's rppd and rsil models
  with postsim=1, as the extraction writes them, leave out 4.5 ohm um over the width at each end
  for the extraction to carry, while the schematic's resistor (postsim=0) holds it. The path rows
  therefore judge what the drawing adds beyond the resistor's own ends, and print the extracted
  total beside it: 0.034 ohm (0.259 ohm total) from Q3's emitter to RE3, 0.635 ohm (2.885) from
  CF2 to RF2, 0.136 ohm (0.586) from Q1's emitters to RE1 and 0.549 ohm (2.799) from CF1 to RF1
  (``signoff run`` of each block configuration, RC extraction). ``lna.paths`` fails where an
  extraction carries less than the kit's end resistance, so the subtraction cannot hide a
  missing contact.

Resistor bodies reach VSS only through the substrate
  Each rppd and rsil has a bulk terminal, the substrate under its body, which the extraction
  joins to VSS only through the substrate: 236 ohm at RC1 in the input stage and 348 ohm at RL2
  in the output stage. The bulk carries only the body's capacitance to the substrate, and no
  metal can reach it, so it is printed apart (``vss_bulk_max_ohm``) from the drawn VSS terminals.
  Every resistor foot, bottom plate and substrate pin reaches the VSS pin on metal within
  0.20 ohm in the input stage (CE1's bottom plate) and 0.41 ohm in the output stage (RE2's foot),
  beyond the resistor ends (``signoff run`` of each block configuration).

The kit's high-resistance vias take half the margin at slow_hot
  signoff extracts with the kit's typical values (9 ohm a Via1 to Via4 cut, 2.2 ohm a TopVia1
  cut) at every corner. ``make rc-high`` scales every extracted wire of the redrawn core by 20/9,
  the ratio of the kit's high-resistance via to its typical one, which overstates the metals
  (1.17 to 1.23 times in the kit). It gives 13.07 dB of S21, 4.55 dB of NF, -7.59 dB of S11 and
  -8.79 dB of S22 at slow_hot, and 13.62 dB and 3.74 dB at tt, nominal. With the typical
  extraction the cost of the wiring at slow_hot is 0.09 dB of S21 against the old layout's
  capacitance-only figure, so no device was resized for it.

The IREF-off operating point failed at a crossing
  On the RC-extracted core, the headroom bench's run with IREF off found no operating point at
  fast_hot_low (ff, 2.25 V, 85 C): gmin and source stepping both failed with the header off and
  most nodes floating (``make crossings``). The locked corners converged. A 1 Tohm shunt on every
  node (``.option rshunt=1e12``) made it converge, but across the whole deck it also moved the
  open-reference figure at fast_cold from 0.480 to 0.446 V, since that run has no other path to
  ground at IREF. The open-reference run now comes first, with no shunt, and the shunt is set
  only for the last run, IREF off beside the reference's 1 Mohm.

LVS and DRC stopped the output stage's redraw five times
  Q2, drawn mirrored beside Q3, gave its pin bars in the PCell's order, so the script took its
  base for its collector; pins are now sorted by their placed height. CF2 overlapping CC12
  shorted FBI to FBO, tie metal run over OUT shorted OUT to VSS, RB2's pSD came 0.30 um from a
  tie against the kit's 0.31 um, and a via stack smaller than its box left RC2's VCCA open. Each
  was moved or resized, and LVS and DRC pass (``signoff run signoff/lna_output_stage.toml``).

A via stack at its defaults under CIN's strap
  ``tests/faults/cin_via_default.patch`` puts the kit's default via stack back between the base
  plate and CIN's TopMetal1 strap. DRC and LVS pass it, and a capacitance-only extraction cannot
  see it. On the RC extraction the path from CIN to Q1's bases reads 11.24 ohm, and at slow_hot NF
  rises to 5.30 dB and S21 falls to 12.81 dB (``signoff sim`` of noise and sparam on the patched
  copy), so ``nf_max`` catches it.

Output stage alone from 50 ohm, after the redraw
  The stage2_noise bench now feeds ``stage2_nf_max``, the plan's 4.5 dB for the output stage.
  The redrawn stage gives 7.55 dB at tt (7.41 dB at 6 GHz) and 8.84 dB at slow_hot, greatest in
  band (``signoff sim`` of stage2_noise at the four corners, RC extraction). The whole IP's NF
  is met, so the row stands in ``signoff/pending`` with its figures.

Common ground inductance of 70 pH turns the IP unstable in the cold
  ``make ground`` puts the same inductance in the IP's VSS and in its VCC, with the IP's own
  decoupling only, and the 50 ohm ports and pads returned to the board's ground (RC extraction
  of the redrawn core). Least K, greatest S11, S22 and magnitude of delta, each the worse of tt
  and fast_hot: 3.08, -7.16 dB, -9.12 dB and 0.958 at 20 pH; 2.27, -8.25 dB, -9.97 dB and 0.958
  at 50 pH; 0.42, -6.28 dB, -8.14 dB and 0.958 at 100 pH; -0.23, -1.41 dB, -3.13 dB and 2.04 at
  200 pH. The same bench at 70 and 80 pH (``signoff sim benches/outside_ci.toml ground --at
  lgnd=...``) gives K of 1.07 and 0.78 at fast_hot. The rows therefore hold up to 70 pH at tt
  and fast_hot only. In the cold K falls below 1 at 70 pH: 0.57 with fast transistors at 2.75 V,
  0.65 with fast transistors at 2.25 V and 0.98 with typical transistors at 2.75 V, all at
  -20 C, against 1.62, 1.77 and 2.10 at 50 pH (``signoff sim`` of the same bench at fast_cold
  and at tt with 2.75 V and -20 C, circuit of commit 00d79a1). No bound has been established
  over every crossing. The output stage's signal current returns through the inductance that
  the input is referred to; the design was not changed for it, and the differential version is
  the answer. The flatness stretch goal is missed from 20 pH on (1.09 dB at tt).

Test-pin law's tracking at slow_hot grew with the redraw
  With the core redrawn and the law calibrated again on it (``make calibrate``), the law's rms
  error over the ten slow_hot samples is 0.32 dB against an S21 spread of 0.19 dB (0.18 against
  0.19 dB at tt), where the capacitance-only run of d35513b gave 0.25 against 0.20 dB. The worst
  sample reads 0.55 dB off, within the 1 dB row. With Q3 at 5.4 mA and the law calibrated again
  (clean-clone ``.ci/run`` of 5258c5e) it is 0.33 against 0.19 dB at slow_hot, 0.56 dB worst. The redraw moved RE1's drawn resistance and
  with it the current-sense reading (15.1 against 14.7 mV at tt); the cause of the larger error
  at slow_hot has not been analysed, and the row stands in ``signoff/pending``
  (clean-clone ``.ci/run`` of f5c0a88).

Q3's base-collector junction was 0.43 V forward at 2.25 V and -20 C
  RL2's drop and the cascode base's slope of 0.6 against VCCA left the whole stack's forward bias
  on Q3 (C3 at 0.63 V, B3 at 0.98 V at slow_cold), while Q4 sat near zero. The divider now takes
  0.72 of VCCA above one Vbe and RL2 is 135 ohm, so the two share it. Under the tone Q3 peaks at
  0.27 V and Q4 at 0.27 V at slow_cold (``headroom`` at 2.25 V, extracted core), and the rows
  ``vbc_q3_max_slow_cold`` and ``vbc_q4_max_slow_cold`` hold both at 0.3 V. IIP3 did not move by
  more than 0.01 dB, and S21 at slow_hot lost 0.16 dB to the lower RL2.

A zero-TC share in Q3's reference barely moved its law
  A second Widlar output over rsil, fed into Q3's replica beside the PTAT unit, took the
  slow_cold current from 0.855 to 0.906 of tt. The replica reaches Q3's 105 mV emitter drop
  through VT ln(rho), about 58 mV and PTAT whatever the reference does, so only the other half
  of the drop follows the reference. At the same supply power it took slow_hot's current from
  5.04 to 4.56 mA, and S21 there to 13.32 dB with the new cascode base and load. It was dropped (attempt 4 in
  ``doc/attempts/iip3.rst``).

Starving the follower to fund Q3 cost IIP3
  Q2 at 0.46 mA in place of 0.80 mA paid for Q3 at 5.71 mA, and the fifth-order model gave
  0.37 dB more IIP3 at tt, but the two-tone gave 0.32 dB less than Q3 at 5.41 mA with Q2 as it
  was (-10.97 against -10.65 dBm, core two-tone, extracted core). The model read 0.54 dB high on
  that circuit. The cause was not analysed further. Q2 stays at 0.8 mA.

Removing IREF left the stacks at VCCA for microseconds
  With VCC held at 2.75 V and IREF falling to zero in 100 ns, the bias collapses within about
  0.2 us, but the header gate rises only through RG against CGS and the soft-start capacitor CM,
  so MH holds VCCA up for 7 to 9 us. The stacks carry no current, their dropping resistors and
  dividers drop nothing, and single devices take most of VCCA: up to 2.39 V on the Widlar output
  QB, above 1.5 V for 6 to 8 us (``signoff sim`` of ``iref_off``, bias network of this revision, extracted (RC) core). The headroom
  bench takes IREF away only as an operating point, so it never saw this. A sense on the IREF
  pin that pulls the header gate to VCC and empties VCCA meets the row (1.49 V at most, commit
  00d79a1), but then ngspice's operating point of the whole IP fails with fast transistors at
  2.75 V and 85 C, and the headroom, ``sparam`` and input-stage benches lose that corner: its
  gmin steps pass through the sense's "IREF lost" state, where the core sits at zero current,
  and the HBT's self-heating gives a NaN on the way back. Two more attempts, a pull-up fed from
  the sense's driver and a sense with no action in DC, came to 1.46 to 1.58 V and still failed
  in three or four of twenty operating points (``doc/attempts/iref_removal.rst``). The bias
  network stays as it was, the row ``vce_max_iref_off`` is pending, and the datasheet says that
  removing IREF at 2.75 V overstresses the npn13G2.

Open in this revision
  The ``signoff run`` in the clean-clone ``.ci/run`` of commit 5258c5e (RC extraction of the
  redrawn core, Q3 at 5.4 mA) meets every locked row except iip3, both block configurations end
  in SIGNOFF PASS with every path row met, and all five planted faults are caught. IIP3 from the
  model is -10.80 dBm at tt, -10.67 dBm at slow_hot and -12.37 dBm at slow_cold, and -9.21 dBm
  (met) at fast_hot, with six attempts and the bound in ``doc/attempts/iip3.rst``; the model is
  0.15 dB from the core's two-tone at tt (``model_iip3_agreement``). The slow-HBT crossing with
  fast passives (12.31 dB of S21, ``make crossings``' S-parameter part on the circuit of commit
  9ec4547) and the test-pin law's tracking at slow_hot (0.33 dB rms against a 0.19 dB spread)
  stay open. The output stage's own NF row (7.23 to 8.83 dB against 4.5 dB) is pending, and so
  is ``vce_max_iref_off``: removing IREF with VCC at 2.75 V puts 2.21 to 2.46 V across npn13G2
  for several microseconds (``signoff sim`` of ``iref_off`` on the bias network of commit
  b150c2d, three attempts in ``doc/attempts/iref_removal.rst``). The
  thinnest margins are S11 at slow_hot (-7.64 dB against -7 dB), S21 at slow_hot (13.50 dB,
  13.18 dB worst over ten samples, against 13 dB), Q3's base-collector at slow_cold (0.267 V
  against 0.3 V) and delta at fast_hot (0.958 against 1). The supply power at tt is 25.50 mW, and
  one of the ten tt mismatch samples draws 26.37 mW; the specification states the power at
  typical only. testmode's operating points converge under KLU only with gmin at 500 pS, a value
  found by trial on CI's decks; the self-heating limiter's NaN under KLU, which it covers, is not
  mended (above). The multiplexer rows settle in 58.5 ns worst against 100 ns. Outside CI:
  ``make ground`` shows the rows holding up to 70 pH at tt and fast_hot only, K below 1 at
  70 pH with fast or typical transistors at -20 C, and no bound over every crossing, and ``make rc-high`` gives 13.01 dB of
  S21 at slow_hot with the kit's high-resistance vias (circuit of commit 9ec4547).

CPU time
  The clean-clone ``.ci/run`` of commit b150c2d took 54.6 minutes of wall time on eight cores,
  48.3 of them in the spec check, with the ``iref_off`` bench's 39 us transients at six cases
  added and a test run of about a minute beside it. The clean-clone ``.ci/run`` of commit 5258c5e took 25.8 minutes of wall time on eight cores
  with nothing else running, with 22.9 minutes of spec check and 2.2 minutes for the four
  whole-IP faults (the fifth runs in the input stage's configuration, beside them). That of
  f5c0a88, before the model's two-tone bench and the headroom rows, took 25.4 minutes. Every bench runs on the RC extraction: a testmode run at tt took 281 s on it
  and 280 s on the capacitance-only extraction, run side by side (``signoff sim``), so no bench
  was kept on the capacitance-only extraction. The clean-clone ``.ci/run`` of commit a19df66,
  whose code differs only in a tidier ``lna.paths`` and gives every figure the same to the
  printed digit, took 27.4 minutes (25.0 minutes of spec check). The run of d35513b,
  capacitance only, took
  24.4 minutes; before the testmode and model changes above, the run of commit 7bd0567 took
  37.4 minutes, with 31.7 minutes of spec check and 5.3 minutes of fault checks.
