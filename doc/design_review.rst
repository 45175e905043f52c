Design review
=============

The plan was reviewed before the first schematic, and the cases below were worked by hand
against the kit's model files. A second set of cases (R1 to R3) came from a later reading of the
plan, and R9 to R14 from a review of the drawn core at commit 59c5f45. Each row gives the failing case, its severity, the fix taken and the test or run that
covers it now. "Not built yet" means the covering part does not exist in this revision, and the
item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Detector offset against its reading. Every npn13G2 instance carries its own 10 % area
       mismatch whatever its Nx, so a pair of single devices gives about 3.7 mV of Vbe offset
       against a reading of some 27 mV.
     - serious
     - Followers and converting pair from at least 16 separate unit instances each, degenerated,
       prediction on the VT ln I0 law.
     - ``detector`` block bench over ten fixed-seed samples at typical (``det_offset_mv``, see
       the design notes), the ``test_prediction_mismatch`` row with ten samples at typical and
       the project row ``test_prediction_mismatch_slow_hot`` with ten at ``slow_hot``.
   * - 2
     - IIP3 does not close: the stage figures give more gain than planned and the cascade of
       stage intercepts lands near -10 dBm.
     - serious
     - S21 aimed at 15 dB, Q3 heavily degenerated and biased at 5.4 mA, stage values set by a
       search that maximised the two-tone IIP3 under the S21, match and NF limits.
     - ``make iip3`` (two-tone, outside CI) and the ``model`` bench's ``iip3_dbm`` at every
       corner. The row misses and stands in ``signoff/pending`` (see R4).
   * - 3
     - Dropping resistors protect only while current flows, and the idle detector keeps VCC
       across its followers.
     - serious
     - Cascode bases follow VCC through dividers with one Vbe, the detector's supply is switched
       by its own header, and the whole core sits behind a header that opens without IREF.
     - ``headroom`` bench at every corner at 2.75 V through modes 00, 01 and 10 under the tone,
       and with IREF off.
   * - 4
     - Process and temperature cancelled in the first corners, so the slowest hot case and the
       highest gain were in none.
     - serious
     - Four locked corners including ``slow_hot``; the remaining crossings are run outside CI.
     - Locked corners, and ``make crossings`` (outside CI) for the rest, with its figures in the
       design notes.
   * - 5
     - A matched shunt-feedback stage may never reach a loop gain of 1, so a phase-margin row
       has nothing to measure.
     - moderate
     - The margin is printed at every 0 dB crossing up to 100 GHz, 180 where there is none,
       with the peak loop gain and the least return difference beside it.
     - ``tests/test_loopgain.py`` (known margin, no crossing, unequal loops in both orders,
       truncated sweep) and the ``stability`` bench.
   * - 6
     - Q1's base current drops several mV in its feed resistor, which a plain replica does not
       see, and a 35:1 mirror cannot be built at equal density.
     - moderate
     - Replicas at lower density with emitter resistors, and a scaled resistor in series with
       each replica base. The currents are PTAT by design (see the design notes), so Q1's and
       Q3's transconductance, not their current, is held over the corners.
     - ``headroom`` bench prints Q1's and Q3's currents against their PTAT targets.
   * - 7
     - The noise budget mixed voltage gain with available gain, and a single Nx=1 follower has
       too much base resistance.
     - moderate
     - Budget in available gains, Q2 with Nx=4.
     - ``stage2_noise`` run of the output stage alone from 50 ohm (result in the design notes),
       and the ``noise`` bench at ``slow_hot``.
   * - 8
     - The reference paper's equations model a loop through two transistors, which does not fit
       our single-stage loops.
     - moderate
     - Single-loop forms derived in ``lna/model/equations.py``, with Zin = (RF + ZL)/(1 + gm' ZL)
       and the input noise voltage entering as en^2 (1 + Rs/RF)^2.
     - ``tests/test_model_equations.py``: the equations against ngspice AC and .noise of an
       ideal-element stage of known gm, RF and RL, and against lna_input_stage at tt on the
       schematic (Zin within 3.7 %, NF within 0.11 dB, targets 5 % and 0.2 dB).
   * - 9
     - The test-mode transient must let TEST settle twice into the meter's 20 pF, which could
       run past the CI time.
     - moderate
     - About 100 ohm behind TEST from the detector and 200 ohm from the current sense, mode 01
       set through reset so the detector wakes during the break-before-make, and reset released
       before the first CLK edge, 210 ns in all on the KLU solver.
     - CPU time of ``testmode`` and of the whole CI run (in the design notes).
   * - R1
     - With VCC up and IREF absent, Q2's emitter falls to ground while its collector feed stays
       up, so it sees more than 1.5 V.
     - serious
     - The core supply comes through an hv PMOS header whose gate is pulled down only while
       IREF flows, so without IREF no npn13G2 has a supply across it.
     - ``headroom`` bench, ``vce_max_noref_v`` with IREF off at 2.75 V (project row
       ``vce_max_noref``).
   * - R2
     - The 1 mV offset budget spends the whole 1 dB prediction limit at ``slow_hot``, where the
       reading moves only about 2 mV per dB.
     - serious
     - Mismatch samples at ``slow_hot`` as a project row. The arrays stay at 24 and 96 units
       (0.6 mV one sigma from the HBTs), because more detecting units would load the tap.
     - Project row ``test_prediction_mismatch_slow_hot``, ten samples. Met since R8 (0.45 dB
       worst, ``signoff run`` of commit 2a623a4).
   * - R3
     - S22 can pass on the core alone while the idle detector's tap capacitor spoils it in the IP.
     - serious
     - ``sparam``, ``noise`` and ``stability`` run on the whole IP in mode 00. The detector's
       base bias (vbb) and its tail both hang from the switched rail, so they go off with it.
     - ``sparam`` bench on the whole IP, and the ``detector`` bench's off-state supply current
       and IN capacitance (``det_off_current_ua``, ``det_cin_off_*``).
   * - R4
     - IIP3 of the first cut was -11.7 dBm at tt and -13.6 dBm at slow_cold (two-tone, schematic),
       against -10 dBm at every corner. The output stage made about three quarters of the IM3,
       and only 55 % of Q3's signal current reached the load.
     - serious
     - RL2 150 ohm, RE3 19 ohm and RF2 330 ohm. A bleed into the cascode and a larger RE1 were
       tried and dropped. The plan's -9.5 dBm is not reached.
     - ``make iip3 CORNER=...`` (outside CI), the ``model`` bench at every corner and
       ``doc/attempts/iip3.rst``. The ``iip3`` row misses and stands in ``signoff/pending``.
   * - R5
     - S21 at slow_hot had 0.39 dB of margin on the schematic, which left out the MIM bottom
       plates and the real wiring. Estimated plates alone took it under 13 dB.
     - serious
     - Smaller MIMs with their bottom plates off the bases, lighter cascodes, a bypass across RE1,
       Q1 10 % up. The core is drawn and every RF bench simulates its extraction.
     - ``sparam``, ``noise`` and ``stability`` on the extracted core at every corner, and the
       block configurations ``signoff/lna_input_stage.toml`` and ``signoff/lna_output_stage.toml``.
   * - R6
     - Each replica and the Widlar pair were single npn13G2 instances, each with its own 10 %
       area mismatch, so S21 over ten samples at slow_hot ran from 12.46 to 13.84 dB.
     - serious
     - Widlar pair from 16 units a side, QR1 from eight units, longer mirror PMOS.
     - Project row ``s21_min_mismatch_slow_hot`` (ten samples at slow_hot, extracted core).
   * - R7
     - With VCC at 2.75 V and IREF stepping on, VCCA rose in 15 ns while the cascode bases lagged,
       and Q4 saw 2.61 V. The headroom bench starts from an operating point and never saw it.
     - serious
     - Soft-started header (degenerated gate sink, Miller capacitor), diode-connected drops in the
       replica stacks.
     - ``powerup`` bench at every corner at 2.75 V (IREF step, VCC ramp, either supply first) with
       the project row ``vce_max_powerup``, and the ``headroom`` bench's open-reference case
       (``vce_max_iref_open``).
   * - R8
     - The test-pin law scaled the detector's zero level and slope by the current-sense reading,
       which assumes that the detector's tail and Q1 share one current error. Q1's own mismatch
       breaks that: over ten samples at slow_hot the law's rms error was 0.59 dB, where the
       nominal S21 for every part gave 0.41 dB.
     - serious
     - The detector's zero level falls from 3.7 to 1.6 mV with a copy mirror of 5 over 21
       degenerated units, so the current sense moves the prediction about half as much. The
       detector bench now runs on the IP's own bias network, so the calibration's constants match
       the IP. The rows are met, but over ten samples at slow_hot the law's rms error (0.25 dB)
       is still above the S21 spread (0.20 dB), so the readings do not yet beat a nominal guess
       there. This stands in ``signoff/pending``.
     - ``test_prediction_mismatch`` (tt) and ``test_prediction_mismatch_slow_hot``, ten samples
       each, and the rms comparison in the design notes.
   * - R9
     - The extraction was capacitance only, and every RF connection of the drawn core ran through
       a via stack at the kit's defaults (2 x 2 cuts on Via1 to Via4 and one TopVia1 cut, about
       11 ohm). Extracted with resistance, S21 fell to 10.51 dB at tt and 9.99 dB at slow_hot and
       NF rose to 6.29 dB at slow_hot (the review's ``signoff sim`` of sparam and noise on the RC
       extraction of commit 59c5f45).
     - serious
     - Both stages drawn again around via arrays that fill each overlap, TopVia1 arrays under the
       MIM straps, short wide emitter and ground straps. Both core cells are extracted with
       resistance (``parasitics = "rc"``) for every bench. Extracted with resistance the core
       gives 13.50 dB of S21 and 4.46 dB of NF at slow_hot (clean-clone ``.ci/run`` of commit
       5258c5e, extracted (RC)).
     - Every S-parameter, noise, stability and model row and ``s21_min_mismatch_slow_hot`` on
       the RC extraction at every corner in CI; the path rows of both block configurations
       (``paths`` bench, ``lna.paths``, tests in ``tests/test_paths.py``); the planted fault
       ``cin_via_default`` (``nf_max``). The extraction uses the kit's typical via resistance at
       every corner, which stands in ``signoff/pending`` as a tool row, with ``make rc-high`` in
       its place.
   * - R10
     - Parts of VSS were joined only through the substrate, 0.2 to 25 Mohm apart (the review's RC
       extraction of commit 59c5f45), and LVS passed because ptap1 counts as a wire.
     - serious
     - One metal VSS in each stage that every ptap1, resistor foot, bypass plate and bottom plate
       reaches.
     - ``vss_max`` rows of both block configurations (at most 0.5 ohm from any drawn VSS
       terminal to the VSS pin). Resistor bodies' bulk terminals reach VSS only through the
       substrate and are printed apart as ``vss_bulk_max_ohm``.
   * - R11
     - The model's NF row compares the extracted IP with a cascade of the same extracted IP, an
       identity that cannot see a fault of the blocks, and the design equations serve only a
       test at tt.
     - moderate
     - The model predicts the input stage's NF and Zin at 6 GHz from the design equations, with
       gm, rb, beta and the device admittance from the stage's operating point at the corner,
       beside the extracted stage. The cascade identity stays as a self-check.
     - ``model_equation_nf`` and ``model_equation_zin`` (``model`` bench, every corner, at most
       0.5 dB).
   * - R12
     - The multiplexer settling rows allowed 1 mV on 1.3 V and 0.3 V levels, where the detector
       moves about 2 mV per dB.
     - moderate
     - Settling to 20 uV (about 0.01 dB) from the blocks' own sources: the detector's rsil load,
       and RISO with RE1 and CE1 behind it.
     - ``mux_settle_detector`` and ``mux_settle_isense`` (``test_mux`` bench, at most 100 ns).
   * - R13
     - IIP3 at slow_cold comes with Q3's base-collector junction 0.35 V forward (the review's run
       on commit 59c5f45; 0.43 V in ``signoff sim`` of headroom at slow_cold and 2.25 V on the
       redrawn core, extracted (RC)), and the model reads above the two-tone of the same circuit.
     - moderate
     - The cascode's base divider at 0.72 of VCCA and RL2 at 135 ohm share the stack's forward
       bias between Q3 and Q4 at 2.25 V and -20 C (0.27 V each under the tone). At ff, 2.25 V and
       85 C Q4 takes 0.34 V, inside its Early-line range there (``make crossings``, no row). The model's stages are fitted and cascaded to the fifth
       order and read at the test's level, and a two-tone of the core runs beside it.
     - ``vbc_q3_max_slow_cold`` and ``vbc_q4_max_slow_cold`` (``headroom`` at 2.25 V and -20 C,
       at most 0.3 V), and ``model_iip3_agreement`` (``model_twotone`` at tt, within 0.5 dB).
   * - R14
     - Common ground inductance: with an inductor between the IP's VSS and the ports' ground and
       one in VCC, K falls below 1 and S11 rises above -7 dB.
     - serious (application)
     - The tolerated inductance is stated in the datasheet as an application condition. The
       differential version is the design answer.
     - ``make ground`` (outside CI), recorded in the design notes and the datasheet.
   * - R15
     - Removing IREF at 2.75 V leaves VCCA up 7 to 9 us after the bias falls, with up to 2.4 V
       across npn13G2.
     - serious
     - Not mended: a sense that turns the header off met the row but broke the whole IP's
       operating point at fast_hot; the row is pending (``doc/attempts/iref_removal.rst``).
     - ``vce_max_iref_off`` (``iref_off`` bench).
   * - R16
     - The 70 pH ground condition came from tt and fast_hot only. At 70 pH K is 0.57 with fast
       transistors at 2.75 V and -20 C.
     - serious (application)
     - The bound is withdrawn, and the datasheet states where 70 pH holds.
     - ``signoff sim`` of ``ground`` at the cold crossings, recorded in the datasheet.
