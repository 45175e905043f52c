Removing IREF at 2.75 V
=======================

The project row ``vce_max_iref_off`` holds every npn13G2 to 1.5 V collector to emitter while IREF
falls in 100 ns with VCC at 2.75 V and stays off for 20 us, then comes back in 10 ns, steps off in
1 ns and comes back (``iref_off`` bench, typical, slow and fast transistors at -20 and 85 C). The
shipped bias network misses it. Each attempt below met the row or came near it, and each made
ngspice's operating point of the whole IP fail at corners where it converged before. The
attempts' VCE figures come from ``signoff sim`` of the bench's first form (``benches/iref_off.sp``
of commit 00d79a1, which brought IREF back in 1 ns), with each attempt's netlist in
``build/xschem/lna_bias.spice``; no make target repeats them.

The shipped circuit
-------------------

When IREF goes, the bias collapses within about 0.2 us, but the header gate rises only through RG
against CGS and the soft-start capacitor CM, so MH holds VCCA up for several microseconds while
the stacks carry no current and single devices take most of VCCA. ``signoff sim`` of ``iref_off``
on the bias network of this revision (extracted (RC) core, schematic bias) gives, over typical,
slow and fast transistors at -20 and 85 C, 2.13 to 2.39 V for 6.3 to 7.6 us above 1.5 V after the
first removal, and up to 2.46 V (fast, 85 C) for under 0.1 us when IREF comes back in 10 ns
while VCCA is still up. Brought back in 1 ns onto the unpowered IP, IREF stopped that run at
fast, 85 C: ngspice found no time step (trouble at the bias network's QDR1), so the bench brings
it back in 10 ns.

How the operating points were judged
------------------------------------

``make op-check`` (outside CI) judges the operating points: ``scripts/op_check.py`` cuts the
headroom bench's deck of a ``signoff sim`` run folder to its ``op`` and runs it with the kit's
corner libraries at ten settings: typical at 2.5 and 2.75 V and 27 C, typical at 2.75 V and -20
and 85 C, slow at 2.25 and 2.75 V and -20 and 85 C, and fast at 2.75 V and -20 and 85 C, each
with IREF and with IREF at zero. ``make op-check BIAS=doc/attempts/iref_removal/NAME.spice``
swaps in an attempt's bias network; those netlists are kept beside this record. The bias
network of this revision converges in all twenty. Every failure was ngspice's gmin stepping,
then its source stepping and its transient operating point, ending on the self-heating limiter's
NaN ("the temperature limiting function received NaN"), with the trouble reported at QDR1. The
counts below were first found by hand on the same decks. ``make op-check`` has been run on the
shipped network (20 of 20), on attempt 1 (18 of 20, as by hand) and on attempt 2's 60u form (19
of 20); the other attempts' counts are from the runs by hand and have not been repeated through
it.

Attempt 1: a static sense that turns the header off (commit 00d79a1)
----------------------------------------------------------------------

Netlist: ``attempt1_static.spice``.


MSEN, twice MG on half of RSS, sensed the IREF pin against a 75 k pull-up and tripped near half
the reference. Three inverters drove MOFF, an hv PMOS from VCC to the header gate, and MDIS, an
hv NMOS from VCCA to VSS. The row was met: 1.49 V at most (fast, -20 C), VCCA below 1 V 50 to
67 ns after IREF started to fall, under 20 nA from VCC without IREF.

The operating point failed with fast transistors at 2.75 V and 85 C with and without IREF, and
a clean-clone ``.ci/run`` of 00d79a1 lost the headroom bench at fast_hot and at slow_hot with the
supply at 2.75 V. The project's CI run of that submission also lost ``sparam`` at fast_hot and the
input-stage configuration's ``s11_max`` at fast_hot, so that three planted faults had no clean
reference to be judged against.

Analysis: the same deck converges with MOFF removed, and with the self-heating of every npn13G2
switched off (``selft=0``, a diagnostic only). Operating points with a shunt on every node
(ngspice's ``rshunt``, standing in for the steps of gmin; runs by hand, not a committed deck)
showed the path: with a heavy shunt at fast, 85 C the sense reads "IREF lost" (the small first
inverter cannot hold LOST_N up), MOFF holds the header gate near VCC and VCCA is at zero, while
with a lighter one it reads "present". On
the way from one to the other the core goes from zero current to full current in one step, and
the HBT's self-heating gives the NaN. Any PMOS that pulls the header gate to VCC is on at the
start of the steps, where every gate sits near zero.

Attempt 2: the header gate pulled up from the driver's output
-------------------------------------------------------------

Netlists: ``attempt2_60u.spice``, ``attempt2_120u_37k5.spice``, ``attempt2_120u_mdis80.spice``.


MOFF was fed from DISCH, the driver's output, and gated by LOST_N, so that it can only pull the
header gate up while the sense reads "IREF lost"; the third inverter went and the first grew to
12u/6u, so that LOST_N holds up against the shunts. With a 60u driver and a 60u MOFF, 19 of the
twenty operating points converged (fast at 2.75 V and -20 C with IREF failed), but the pull-up
through two PMOS in series came late and the row
missed: 1.58 V at fast, -20 C, on the 1 ns step at 32 us. With 120u devices the row came to
1.51 V (fast, -20 C); with the pull-up at 37.5 k and MSEN doubled it was met at 1.46 V, but the
operating point then failed in four of the ten cases with IREF. With 120u devices, MDIS at 80u and
the 75 k pull-up at half width, three of the twenty failed, typical at 2.5 V among them. The
same hand runs with shunts showed the sense reading "IREF lost" part of the way: the IREF pin
reaches its 0.95 V trip only with light shunts, while the pull-up already wins over them.

Attempt 3: no static action
---------------------------

Netlists: ``attempt3_one_shot.spice``, ``attempt3_mirrored_pullup.spice``.


MOFF's and MDIS's gates were coupled from the drivers through 3.75 pF, with 200 k to their off
levels, so that the sense acts for about a microsecond when the reference goes and not at all in
DC, where the header is left to RG as in the shipped circuit. The operating point failed in
three of the fourteen cases of the first seven supply and corner settings, all with IREF: the
200 k loses to the shunts, which leaves MOFF's gate near zero and MOFF on at the start of the
steps again. A sense pull-up
mirrored from the bias network's PMOS gate, so that the sense has no action in DC, failed in
three of twenty.

Where this leaves the row
-------------------------

Every circuit that turns the header off within nanoseconds tried here made the operating point
of the whole IP fail somewhere, and the benches need those operating points at every corner.
The shipped bias network is the one that converges everywhere, and the row stays pending with
its figures above. The datasheet says that removing IREF with VCC at 2.75 V overstresses the
npn13G2.
