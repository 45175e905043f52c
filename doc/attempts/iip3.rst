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
single-tone transients on the schematic (``signoff sim signoff/uwb_lna.toml model`` at each
corner, commit 0a65e47). It gives -10.52 dBm at tt, -10.25 dBm at slow_hot, -11.71 dBm at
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

Why the row is out of reach here
--------------------------------

IIP3 is the output intercept less the gain. The gain cannot fall, because S21 at slow_hot
keeps only about 0.6 dB over its 13 dB limit once extracted, and the output intercept is set by
Q3's current, which the 26 mW limit at tt caps near 5.5 mA. Holding the bias at its tt value
down to -20 C (the Widlar resistor scaled by 253/300 at slow_cold, trial above) is worth about
1.2 dB at slow_cold, which would leave slow_cold near -11.5 dBm, still 1.5 dB short of -10 dBm
and 2 dB short of the plan's -9.5 dBm. The row stays pending with the drawn revision's figures,
-11.11 dBm at tt and -12.72 dBm at slow_cold.

Other levers tried
------------------

* RE1 from 4.6 to 8 ohm gave 1.2 dB more IIP3 at tt and slow_cold, but S21 fell by 1.8 dB and NF
  rose by 0.7 dB, so RE1 stayed at 4.6 ohm.
* Q3's and Q1's currents held at their tt values at -20 C (the Widlar resistor scaled by
  253/300 at slow_cold alone, as a trial) gave 1.2 dB more IIP3 at slow_cold, with S21 0.75 dB
  higher there.
* A 3.5 pF bypass across RE1, added for gain at 10.6 GHz, costs 0.5 dB of IIP3 at tt.
