Attempts at the slow-HBT crossing with fast passives
====================================================

The specification asks for S21 of at least 13 dB over 3.1 to 10.6 GHz at every corner of its
ranges. ``make crossings`` runs one corner that no locked corner covers, with ss MOS and a wcs
HBT against bcs resistors and capacitors at 2.25 V and 85 C (``slow_devices_fast_passives`` in
``benches/outside_ci.toml``). There the extracted core gives 12.48 dB. Slow_hot, which differs
only in its passives (wcs), gives 13.66 dB.

Every figure below comes from the extracted core, with the bias network and the rest of the IP
simulated from their schematics. Unless a line says otherwise it is a ``signoff sim`` run of the
``sparam`` or ``noise`` bench of ``benches/outside_ci.toml`` with ``--samples 0``, power and the
test-pin prediction come from the ``testmode`` bench of ``signoff/uwb_lna.toml`` at tt, VCE from
its ``headroom`` bench at fast_hot and 2.75 V, and IIP3 from the ``twotone`` bench that
``make iip3`` runs, at tt. The starting point is commit 6310db7.

Where the decibel goes
----------------------

S21 is least at 3.1 GHz at both corners, where CE1 bypasses only part of RE1. The breakdown below
comes from the crossing's own ``sparam`` deck run by hand with the corner libraries swapped and
the voltages on the input, MID and the output read at 3.1 GHz.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - At 3.1 GHz
     - slow_hot
     - crossing
     - change
   * - S21 (dB)
     - 13.66
     - 12.48
     - -1.17
   * - Input node against the source's open-circuit half (dB)
     - 1.34
     - 1.10
     - -0.24
   * - First stage, MID over RFIN (dB)
     - 13.50
     - 12.50
     - -1.00
   * - Second stage, RFOUT over MID (dB)
     - -1.19
     - -1.12
     - +0.07

So the first stage loses the decibel. Its operating point in the same deck shows why, with each
resistor valued by a kit copy biased beside the circuit:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Operating point at 85 C
     - slow_hot
     - crossing
     - change
   * - RC1 (ohm)
     - 274.3
     - 227.4
     - -17 %
   * - RF1 (ohm)
     - 399.7
     - 333.0
     - -17 %
   * - RE1 (ohm)
     - 6.03
     - 4.81
     - -20 %
   * - Widlar current (uA)
     - 55.6
     - 64.0
     - +15 %
   * - Q1 replica emitter drop, across RX1 and RR1 (mV)
     - 109.0
     - 100.2
     - -8 %
   * - Drop across RE1 (mV)
     - 20.6
     - 17.2
     - -17 %
   * - Q1 current (mA)
     - 3.42
     - 3.57
     - +4 %
   * - Q1 current times RC1 (V)
     - 0.938
     - 0.811
     - -14 %

Two ratios fail to track. The first is Q1's current against RC1. The drop across RE1 is the
replica's emitter drop less the Vbe difference between QR1's eight units and Q1's two Nx=10
devices, which run at about 17 times QR1's current density (some 85 mV, set by VT and not by any
resistor). The Widlar current rises 15 % with the low rppd sheet while the replica's emitter
resistors fall about 20 %, so the replica's drop falls 8 %, RE1's drop falls twice as much, and
Q1 gains only 4 % where RC1 has lost 17 %. The second ratio is RF1 against the 50 ohm source. A
shunt-feedback stage matched to 50 ohm has a closed-loop gain near RF1/50 less one, and nothing
on the chip can follow an off-chip 50 ohm.

Restoring one resistor at a time to its slow_hot value in the crossing's deck (its length scaled
by 286/234 for rppd or 7.98/6.02 for rsil, contacts unscaled) sorts the two:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Restored to the wcs sheet at the crossing
     - S21 change (dB)
   * - RF1
     - +0.89
   * - RC1
     - +0.33
   * - The bias network's resistors
     - +0.19
   * - The whole output stage's resistors
     - +0.17
   * - RB1 and RISO
     - -0.19
   * - RE1 (more degeneration)
     - -0.51
   * - All of the above together
     - +0.97

The remaining 0.2 dB comes from the capacitors at bcs. Raising Q1's current by 5 % at
the crossing alone (RR1 8 % longer in that run only) gave 0.16 dB, so a bias that followed RC1
exactly (Q1 up 21 % instead of 4 %) would be worth about 0.5 dB there. The same law would take
current off Q1 at slow_hot, whose wcs sheet is as far above typical as the crossing's is below,
unless Q1's current at tt rose with it (attempt 1). The crossing needs 0.52 dB more at 3.1 GHz,
0.31 dB at 6 GHz and 0.44 dB at 10.6 GHz, without taking any from slow_hot.

Levers tried on the same deck
-----------------------------

Before the attempts each lever was tried on the crossing's deck by editing one device in the
extracted netlist, so a larger MIM here carries its old bottom plate. S11 and S22 are the largest
over the band, both at 10.6 GHz.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Change
     - S21, crossing (dB)
     - S21, slow_hot (dB)
     - S11, slow_hot (dB)
     - S22, slow_hot (dB)
   * - none
     - 12.48
     - 13.66
     - -7.70
     - -9.19
   * - RF1 5 % longer
     - 12.70
     - 13.88
     - -7.52
     - -9.30
   * - CE1 twice the area
     - 12.73
     - 14.18
     - -8.26
     - -9.09
   * - CIN twice the area
     - 12.59
     - 13.74
     - -7.95
     - -9.18
   * - CC12 twice the area
     - 12.55
     - 13.74
     - -7.65
     - -9.17
   * - CF1 0.7 of the area
     - 12.54
     - 13.70
     - -7.56
     - -9.21
   * - CF2 0.7 of the area
     - 12.57
     - 13.69
     - -7.75
     - -9.12
   * - RL2 10 % longer
     - 12.64
     - 13.79
     - -7.68
     - -8.93
   * - Q3 10 % up (RR3 8 % longer)
     - 12.66
     -
     -
     -

Only RF1 and CE1 lift the band's upper edge. RF1 costs S11 at 10.6 GHz and CE1 gives it back,
which is why attempts 2 and 3 pair them. The coupling capacitors and a smaller CF1 or CF2 lift
only the lower edge. RF1 7 % longer with CIN and CC12 larger (their bottom plates estimated at
17 and 4 fF more) and Q3 5 % up reached 12.93 dB at the crossing, with S11 at slow_hot at
-7.26 dB. Q3 10 % up costs 1.3 mW at tt.

Attempt 1: Q1's replica resistor in rppd
----------------------------------------

RR1 from 57.46 um of rsil to 1.285 um of rppd (w = 1 um), the same 400 ohm or so at 27 C, so that
Q1's bias is set by the same material as RC1. This changes the test-pin law, which assumes that
the current-sense reading carries the product of IREF and the rsil sheet, so the calibration
would need ``make calibrate`` again. With the old calibration the prediction error grew at every
corner but tt (``testmode``, schematic test path):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Prediction error (dB)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - 6310db7
     - 0.00
     - 0.41
     - 0.03
     - 0.34
   * - Attempt 1
     - 0.01
     - 0.51
     - 0.29
     - 0.55

S21 fell at every hot corner: 13.18 dB at slow_hot and 12.25 dB at the crossing (table below).
The rsil TC of +3100 ppm/K is what keeps the replica's drop up at 85 C, where the Widlar current
falls short of PTAT. In rppd the drop at 85 C fell by 12 mV and Q1 by 13 % at slow_hot (2.98 mA,
operating point as above). Lengthening the rppd RR1 to 1.735 um, so that slow_hot keeps its
current (3.51 mA), took the crossing to 12.77 dB, but put Q1 at 3.87 mA at tt, which is 1.7 mW
more supply power at tt (mode 00 operating point), beyond the 26 mW limit once the detector runs.
That variant also took S22 at slow_cold to -8.86 dB.

Attempt 2: wider bypass and more feedback resistance
----------------------------------------------------

CE1 from 48 to 76 um square (about 3.5 to 8.7 pF), so that RE1 is bypassed further down towards
3.1 GHz, RF1 from 2.55 to 2.755 um (about 365 to 390 ohm at tt), which lifts the gain across the
band, and RF2 from 2.28 to 2.235 um to keep S22 at slow_cold. The wider CE1 also improves S11 at
10.6 GHz, which pays for RF1's effect there (see the levers above). Only the input and output
stages changed, and both were drawn and extracted again.

Every RF row holds at every locked corner with more margin than before, and the crossing reaches
13.17 dB with NF 4.38 dB. At tt the supply power is 24.84 mW against 24.75 mW, and the test-pin
prediction is 0.01 dB off with the old calibration. The cost is linearity. The two-tone run gives
-12.53 dBm at tt against -11.11 dBm, with 15.38 dB of gain against 14.41 dB. The intercept fell
by more than the gain rose, which points at the first stage as well, whose degeneration CE1 now
bypasses further at 6 GHz. The IM3 was not split by stage in this run. The largest VCE rose from 1.395 to 1.403 V
(``headroom``, fast_hot, 2.75 V), still within 1.5 V but thinner than before. The least phase
margins are 124.7 degrees (input stage, fast_hot) and 128.8 degrees (output stage, slow_cold),
against 124.6 and 128.4 degrees before (``stability`` bench of ``signoff/uwb_lna.toml``).

Attempt 3: attempt 2 with Q3 5 % up
-----------------------------------

Attempt 2 with RR3 from 13.192 to 13.85 um, which raises Q3's current by 5 %, to win back the
output intercept. The crossing reaches 13.28 dB and IIP3 at tt is -12.07 dBm (gain 15.51 dB),
still 0.96 dB below the committed design, while the supply power at tt rises to 25.66 mW of the
26 mW limit. Against attempt 2, IIP3 grew 0.46 dB for 0.82 mW, so the rest of the power budget
cannot buy back what the gain costs.

Figures
-------

S-parameters are the least S21 and the largest S11 and S22 from 3.1 to 10.6 GHz, and NF the
largest over the same band.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Run, corner
     - S21 (dB)
     - S11 (dB)
     - S22 (dB)
     - NF (dB)
   * - 6310db7, tt
     - 14.47
     - -8.17
     - -9.83
     - 3.54
   * - 6310db7, slow_cold
     - 14.83
     - -8.10
     - -9.18
     - 3.28
   * - 6310db7, slow_hot
     - 13.66
     - -7.70
     - -9.19
     - 4.36
   * - 6310db7, fast_hot
     - 13.89
     - -8.20
     - -10.56
     - 3.97
   * - 6310db7, crossing
     - 12.48
     - -7.49
     - -10.25
     - 4.85
   * - Attempt 1, tt
     - 14.45
     - -8.16
     - -9.83
     - 3.55
   * - Attempt 1, slow_cold
     - 15.05
     - -8.22
     - -9.09
     - 3.20
   * - Attempt 1, slow_hot
     - 13.18
     - -7.46
     - -9.37
     - 4.57
   * - Attempt 1, fast_hot
     - 13.58
     - -8.10
     - -10.66
     - 4.10
   * - Attempt 1, crossing
     - 12.25
     - -7.40
     - -10.33
     - 4.96
   * - Attempt 1 at 1.735 um, tt
     - 15.07
     - -8.33
     - -9.59
     - 3.33
   * - Attempt 1 at 1.735 um, slow_cold
     - 15.62
     - -8.41
     - -8.86
     - 3.02
   * - Attempt 1 at 1.735 um, slow_hot
     - 13.74
     - -7.74
     - -9.17
     - 4.32
   * - Attempt 1 at 1.735 um, fast_hot
     - 14.26
     - -8.28
     - -10.43
     - 3.84
   * - Attempt 1 at 1.735 um, crossing
     - 12.77
     - -7.58
     - -10.14
     - 4.72
   * - Attempt 2, tt
     - 15.20
     - -8.35
     - -9.76
     - 3.18
   * - Attempt 2, slow_cold
     - 15.55
     - -8.28
     - -9.21
     - 2.96
   * - Attempt 2, slow_hot
     - 14.71
     - -8.14
     - -9.32
     - 3.96
   * - Attempt 2, fast_hot
     - 14.60
     - -8.35
     - -10.41
     - 3.65
   * - Attempt 2, crossing
     - 13.17
     - -7.56
     - -10.22
     - 4.38
   * - Attempt 3, tt
     - 15.29
     - -8.32
     - -9.79
     - 3.18
   * - Attempt 3, slow_cold
     - 15.63
     - -8.25
     - -9.24
     - 2.96
   * - Attempt 3, slow_hot
     - 14.82
     - -8.11
     - -9.38
     - 3.96
   * - Attempt 3, fast_hot
     - 14.71
     - -8.33
     - -10.43
     - 3.65
   * - Attempt 3, crossing
     - 13.28
     - -7.54
     - -10.28
     - 4.37

At tt, with VCE at fast_hot and 2.75 V:

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 16 14 14

   * - Run
     - IIP3 (dBm)
     - Two-tone gain (dB)
     - Power (mW)
     - Prediction error (dB)
     - VCE (V)
   * - 6310db7
     - -11.11
     - 14.41
     - 24.75
     - 0.00
     - 1.395
   * - Attempt 1
     -
     -
     - 24.70
     - 0.01
     -
   * - Attempt 2
     - -12.53
     - 15.38
     - 24.84
     - 0.01
     - 1.403
   * - Attempt 3
     - -12.07
     - 15.51
     - 25.66
     - 0.02
     -

Why the crossing stays open
---------------------------

The crossing differs from slow_hot only in its passives. A lever that does not depend on the
sheet lifts slow_hot, tt and the crossing alike, and one that does (a bias that follows RC1) takes
from slow_hot what it gives the crossing unless the current at tt rises with it. So the missing
0.52 dB has to come as gain at every corner. Every lever that reaches 10.6 GHz (RF1, CE1, Q1's current) raises the
gain at 6 GHz in front of the output stage, and in attempt 2 IIP3 at tt fell by about 1.5 dB for
each decibel of that gain. IIP3 already misses its -10 dBm limit, and the 26 mW limit leaves
about 1.2 mW to buy intercept back with Q3's current, which is worth about 0.6 dB. A
mend that keeps every locked margin is therefore not in reach in this revision. The committed
design keeps 12.48 dB at the crossing. Attempt 2 is the best trade on record (13.17 dB for 1.4 dB
of IIP3 at tt) if IIP3 is ever given up for the crossing.
