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

Open in this revision
  The whole-IP runs at the four corners give 12.7 dB of transient gain at slow_hot, the
  detector's followers reach 2.30 V while its header turns on (fast_hot, 2.75 V), and the
  test-pin prediction is 2.6 dB off at tt, because its calibration still comes from the
  detector bench. The output stage alone has a noise figure of 6.9 dB from 50 ohm at tt and
  8.3 dB at slow_hot (``stage2_noise``, schematic), against the plan's 4.5 dB. The whole-IP
  noise figure still met 5 dB (4.5 dB at slow_hot, with the test path as stubs).
  CPU time at tt was 3 min for ``function`` and about 7 min for ``headroom`` on a loaded
  machine. One ``testmode`` mismatch sample passed 30 minutes.
