IIP3 attempts
=============

The specification asks for an IIP3 of at least -10 dBm at 6 GHz at every corner, and the revision
plan aims at -9.5 dBm on the schematic so that extraction leaves room. The first cut gave
-11.7 dBm at tt and -13.6 dBm at slow_cold (``make iip3``, whole IP, schematic).

Every figure below is a two-tone run at 5.9 and 6.1 GHz, -30 dBm a tone, on the schematic. Unless
a line says ``make iip3``, it comes from a core deck that holds the bias, both stages, the idle
detector and the multiplexer with its switches open, and leaves out the logic and the level
shifters, which carry no signal in mode 00. That deck gave -11.75 dBm at tt on the first cut,
the same as ``make iip3``, in a quarter of the time. The S-parameter and noise figures beside
each attempt come from the same core deck.

Where the IM3 comes from
------------------------

On the first cut the IM3 products on MID (the first stage's output) sit 49.7 dB under the tones,
and on OUT 38.4 dB under them, so the output stage makes about three quarters of the output IM3.
Moving Q4's base 0.15 V up or down changed IIP3 by under 0.1 dB at tt and slow_cold, so the
cascode's headroom is not the limit. Shrinking CC12 from 2 pF to 1 pF changed it by 0.02 dB, so
the beat at f2 - f1 on MID is not the limit either. What is left is Q3's own swing against its
bias current and the share of that current that reaches the load.

Attempt 1: output load and degeneration
---------------------------------------

RL2 from 88.6 to 150 ohm, RE3 from 17.6 to 19 ohm, RF2 from 403 to 330 ohm and Q3 from 5.36 to
5.61 mA at tt. IIP3 moved from -11.75 to -10.79 dBm at tt and from -13.57 to -12.57 dBm at
slow_cold. S21 fell by 0.1 dB, S22 rose from -12.1 to -11.2 dB at tt, and supply current rose by
0.25 mA.

Attempt 2: a bleed in place of part of the load current
-------------------------------------------------------

A 570 ohm rppd from VCCA into Q3's collector (the cascode's emitter) took 2.7 mA off Q4, so RL2
could rise to 300 ohm for the same drop and nearly all of Q3's signal current would reach the
load. IIP3 fell to -15.1 dBm at tt and -18.6 dBm at slow_cold. Q4 at half the current let the
cascode's emitter swing 43 mV with IM3 only 12 dB under the tones, and that distortion reached
the output. An hv PMOS current source was ruled out on paper, because 3 mA at 0.3 V of overdrive
needs about 1000 um of width and near 1 pF on OUT.

Attempt 3: the revision as drawn
--------------------------------

Attempt 1's output stage with Q3 near 5.2 mA, Q1 10 % up (3.2 mA at tt), RF1 at 360 ohm, the
smaller MIMs, Q1C and Q4 at Nx=5 and Nx=6, and the 3.5 pF bypass across RE1 that the S21 margin
at slow_hot needed. ``make iip3`` on the whole IP with the extracted core (commit 0968cc7, before
the idle detector's copy mirror changed) gives -11.11 dBm at tt, with 14.42 dB of gain, and
-12.72 dBm at slow_cold, with 14.57 dB. The supply power at tt is near 25 mW, so about 1 mW is left under the limit.

The model's figures
-------------------

The row itself is judged on the model bench, which cascades polynomial fits of each stage from
single-tone transients on the schematic. Until commit 3c67d4c those fits stopped at the third
order. On commit 0a65e47 (``signoff sim signoff/uwb_lna.toml model`` at each corner) that model gave -10.52 dBm at tt, -10.25 dBm at slow_hot, -11.71 dBm at
slow_cold and -9.26 dBm at fast_hot, so the row is met at fast_hot only. The model reads 0.5 to
0.9 dB above the two-tone runs of the same schematic (-11.06 dBm at tt and -12.65 dBm at
slow_cold), and its split by stage puts the input stage at -3.95 dBm and the output stage at
-7.95 dBm, referred to RFIN, at tt. The cascade's third-order term takes about 23 % from the
second-order products of the two stages. The best figure at a failing corner is -10.25 dBm at
slow_hot.

The model against a two-tone of the core
----------------------------------------

The ``model_twotone`` bench runs the model's tone fits and a two-tone of the core side by side
at one corner (``benches/model/core_twotone.sp``: bias, both stages as extracted with RC, idle
detector and open multiplexer, the whole IP's tones, pads and measurement). Its row
``model_iip3_agreement`` holds the two within 0.5 dB at tt. The core's two-tone gives the whole
IP's figure within 0.02 dB (-11.11 against -11.13 dBm at tt, -12.70 against -12.71 dBm at
slow_cold) and takes about 40 s a corner with the model beside it.

Before the change below, the model's IIP3 was the third-order term of the cascade alone, and it
read high against the two-tone by 0.59 dB at tt, 1.00 dB at slow_cold and 0.30 dB at fast_hot.
The experiments on the core deck at tt (RC extraction unless a line says otherwise, 4 ps step,
tones and settling changed through ``twotone_figures``, working tree of commit 3c67d4c) are:

.. list-table::
   :header-rows: 1

   * - Run
     - IIP3 (dBm)
     - Gain (dB)
   * - 5.9 and 6.1 GHz, -30 dBm a tone
     - -11.11
     - 14.25
   * - the same, -35 dBm a tone
     - -10.63
     - 14.46
   * - the same, -40 dBm a tone
     - -10.48
     - 14.52
   * - 5.99 and 6.01 GHz (20 MHz apart), -30 dBm
     - -10.87
     - 14.28
   * - 5.5 and 6.5 GHz (1 GHz apart), -30 dBm
     - -11.06
     - 14.23
   * - 5.9 and 6.1 GHz, 8 ns of settling in place of 2 ns, 2 ps step
     - -11.10
     - 14.26
   * - both core stages as drawn in the schematic
     - -11.04
     - 14.51

The intercept falls by 0.63 dB from -40 to -30 dBm a tone, three times as much from -35 to -30 as
from -40 to -35, so a fifth-order term is at work at the test's level. That is most of the gap.
The model now fits a5 (and a4) from its three levels, cascades the stages to the fifth order and
reads the intercept that two tones of 20 mV EMF each would give. For the same runs it predicts
-10.60, -10.78 and -11.31 dBm at -40, -35 and -30 dBm a tone. With the change the model reads
-11.31 dBm against -11.11 dBm at tt, -12.88 against -12.70 dBm at slow_cold and -9.73 against
-9.56 dBm at fast_hot (``signoff sim signoff/uwb_lna.toml model_twotone --corner CORNER``,
commit 3c67d4c), so it now sits 0.17 to 0.20 dB low.

The spacing shows the interstage. Below about 40 MHz CC12 and RB2 block the beat between the
tones, and the two-tone reads 0.24 dB higher at 20 MHz spacing. At 200 MHz the beat passes, as
the cascade assumes. The one-step fit from the source to RFOUT sees the interstage's route at DC,
where it is blocked, and gives -10.87 dBm, the figure of the 20 MHz two-tone. The remaining
0.2 dB lies in the input stage. Measured at MID, the two-tone of the schematic core gives -2.75
dBm, and the input stage's polynomial -3.14 dBm. The single tone sees the stage's own
second-order routes at DC, and only partly settled after 2.5 ns, where the two-tone sees them at
200 MHz. We have not split those routes further. Longer single-tone runs move the model up
(-11.31, -11.25 and -11.19 dBm with the window ending at 2.5, 4 and 6 ns, still not settled),
but a settled DC route is no closer to the beat than a partly settled one, so we kept 2.5 ns.

Attempts 4 to 6 start from commit 6cb79a6, the core as redrawn for its series resistance with the
fifth-order model. There the model gives -11.31 dBm at tt and -12.88 dBm at slow_cold, the core's
two-tone -11.11 and -12.70 dBm, and Q3 runs at 5.06 mA at tt, 4.33 mA at slow_cold and 4.70 mA at
slow_hot. S21 at slow_hot is 13.57 dB, and the supply power at tt is 24.57 mW. Each attempt below
gives the model and the core two-tone from ``signoff sim signoff/uwb_lna.toml model_twotone
--corner tt,slow_cold``, ``make iip3`` (the whole IP) at the same two corners, and S21 from
``signoff sim signoff/uwb_lna.toml sparam``, all on the RC extraction. Currents and the supply
power of mode 00 come from an operating point of the whole IP at each corner, from a working deck
that is not kept.

Attempt 4: a zero-TC share in Q3's reference
--------------------------------------------

Q3's replica took, beside its PTAT unit MP2, two units of a second Widlar output from the same IREF
diode (four npn13G2 of Nx=8 over 2.1 kohm of rsil, whose TC cancels the PTAT slope, into its own
PMOS diode). RR3 fell from 13.19 to 5.9 um so that tt stayed near its old current.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
   * - Q3 current (mA), against tt
     - 5.34
     - 4.84 (0.906)
     - 4.62 (0.865)
   * - The same before (mA), against tt
     - 5.06
     - 4.33 (0.855)
     - 4.70 (0.929)
   * - Model IIP3 (dBm)
     - -10.89
     - -11.95
     -
   * - Core two-tone (dBm)
     - -10.72
     - -11.87
     -
   * - ``make iip3`` (dBm)
     - -10.75
     - -11.89
     -
   * - S21 (dB)
     - 14.36
     - 14.73
     - 13.52

The law moved much less than the reference. Q3's emitter drop is only about 105 mV at tt, and the
replica reaches it as RR3's drop plus VT ln(rho), where rho is Q3's current density over the
replica's, near 10. That second term is about 58 mV and PTAT whatever feeds the replica, so a flat
reference can flatten at most the other half of the drop. The share cost 0.19 mW in its own
branch, and it gave the cold 0.37 dB over attempt 6 at the same supply power. Combined with
attempt 6's cascode base and load it took slow_hot's current to 4.56 mA and S21 there to 13.32 dB,
where the ten mismatch samples already lose 0.33 dB. It was not kept.

Attempt 5: power moved from the follower to Q3
----------------------------------------------

RE2 went from 8.96 to 16 um (1.2 to 2.1 kohm), which took Q2 from 0.80 to 0.46 mA, with RC2 from
2.04 to 3.2 um to keep its drop, and RR3 at 13.05 um put Q3 at 5.71 mA for about the same supply
power as attempt 4 (no zero-TC share). S21 at slow_hot rose to 13.82 dB. The model gave -10.43 dBm
at tt and -11.85 dBm at slow_cold, but the core two-tone gave -10.97 and -12.56 dBm and ``make
iip3`` -10.98 and -12.56 dBm. The follower starved of current cost about 0.6 dB, which Q3's 13 %
more current did not buy back, and the model read 0.54 and 0.71 dB high on this circuit, the only
one where the agreement row would fail. A follower at 0.98 mA with Q3 at 4.76 mA (RE2 at 7.17 um)
gave -11.46 dBm in the core two-tone at tt, so 0.8 mA is near where more follower current stops
paying. Q2 stayed at 0.8 mA.

Attempt 6: Q3's current raised, and its junction kept out of forward bias (kept)
------------------------------------------------------------------------------------

RR3 went from 13.19 to 13.8 um, which takes Q3 from 5.06 to 5.41 mA at tt with Q2 as it was. The
cascode's base divider went from 0.60 to 0.72 of VCCA above one Vbe (RD2A 53.695 um, RD2B 138.075
um), and RL2 from 150 to 135 ohm (l from 2.045 to 1.84 um), so that at 2.25 V Q3 and Q4 share the
stack's forward bias instead of Q3 taking it all.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Q3 current (mA)
     - 5.41
     - 4.60
     - 5.04
     - 6.35
   * - Model IIP3 (dBm)
     - -10.80
     - -12.37
     - -10.67
     - -9.21
   * - Core two-tone (dBm)
     - -10.65
     - -12.24
     -
     -
   * - ``make iip3`` (dBm)
     - -10.67
     - -12.26
     -
     -
   * - S21 (dB)
     - 14.21
     - 14.51
     - 13.50
     - 13.72

Q3's base-collector peak under the -30 dBm tone at 2.25 V and -20 C fell from 0.43 to 0.27 V, with
Q4 at 0.27 V (``signoff sim signoff/uwb_lna.toml headroom --corner slow_cold``). At slow_hot Q3
reaches 0.30 V. A working deck of one npn13G2 of Nx=10 at 5 mA (not kept) shows its collector
current on the Early line to 0.6 V of forward bias at slow_cold and 0.4 V at slow_hot, so neither
device is in soft saturation. Its Cbc stays within 10 % of the zero-bias value to about 0.3 V at
-20 C and 0.2 V at 85 C, so slow_hot's 0.30 V adds about 17 % to Q3's Cbc. The rows
``vbc_q3_max_slow_cold`` and ``vbc_q4_max_slow_cold`` hold both at 0.3 V or less. The cascode's
base and RL2 did not move IIP3 by more than 0.01 dB, as Q4's base did not in the first cut. Over
the ten mismatch samples at slow_hot S21 is 13.18 dB at worst. The supply power at tt with the
detector on is 25.50 mW in the clean-clone ``.ci/run`` of commit 5258c5e (25.45 mW in an earlier
``signoff sim signoff/uwb_lna.toml testmode --corner tt`` of the same circuit), which leaves
0.50 mW. Over the ten tt mismatch samples of that run it is 23.81 to 26.37 mW: nine leave 0.31 to
2.19 mW, and sample 10 is 0.37 mW above 26 mW. The specification states the power at typical
only, and the row is met there.

Why the row is out of reach here
--------------------------------

The intercept follows Q3's current, and the core two-tone gives the slope. From 5.06 to 5.41 and
5.61 mA at tt it rose from -11.11 to -10.65 and -10.40 dBm, about 6.9 dB for each natural log of
current (16 dB a decade), and at slow_cold from -12.70 to -12.24 dBm between 4.33 and 4.60 mA,
7.6 dB a natural log. So -10 dBm needs 5.94 mA at tt and 6.18 mA at slow_cold.

At tt the supply power rose by 0.90 mW for attempt 6's 0.35 mA, 2.6 mW for each mA of Q3, with Q2,
Q1, the detector and the bias as they are. From attempt 6's 25.50 mW, 5.94 mA costs 26.9 mW,
above the 26 mW limit before any margin for mismatch, and 26 mW allows at most 5.60 mA (about
-10.41 dBm in the core two-tone). Mismatch already takes one tt sample of ten 3.4 % above the
nominal power and 1.4 % above the limit (above). The power row
does not hold in the cold, so slow_cold may draw more, but it needs 6.18 mA there, 1.14 times
the tt current, where the replica gives 0.85 times. A flat reference lifts that ratio to only
about 0.9 (attempt 4), because the replica's own VT ln(rho) is PTAT, and a ratio above 1 with
slow_hot kept would need a replica at Q3's own current density, near 0.5 mA and 1.3 mW more.
The other levers cost more than they give: the follower's current (attempt 5), RE1 (1.8 dB of S21
for 1.2 dB), and Q1's current, which S21 at slow_hot and the noise figure need. The row stays
pending at attempt 6's figures. Its best figure at a failing corner is the model's -10.67 dBm at slow_hot.

Other levers tried
------------------

* RE1 from 4.6 to 8 ohm gave 1.2 dB more IIP3 at tt and slow_cold, but S21 fell by 1.8 dB and NF
  rose by 0.7 dB, so RE1 stayed at 4.6 ohm.
* Q3's and Q1's currents held at their tt values at -20 C (the Widlar resistor scaled by
  253/300 at slow_cold alone, as a trial) gave 1.2 dB more IIP3 at slow_cold, with S21 0.75 dB
  higher there.
* A 3.5 pF bypass across RE1, added for gain at 10.6 GHz, costs 0.5 dB of IIP3 at tt.
