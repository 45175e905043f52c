Test-pin law over mismatch
==========================

The revision plan asks that the test-pin prediction track each part's gain over mismatch, which
we read as an rms prediction error below the spread of S21 itself over the same samples. A
tester that guessed the nominal S21 of the corner for every part would score the spread. The
prediction rows (within 1 dB at every corner and over ten samples at tt and slow_hot) are met,
and this target is not a row of the specification.

Every figure below comes from the ten fixed-seed samples at tt and at slow_hot of the testmode
bench (extracted core, schematic detector, bias and multiplexer) in the clean-clone ``.ci/run``
of commit 51bdf40, unless a line names another run. The testmode bench of commit d35513b is
shorter and runs on another solver, and the law was calibrated again for it. Its clean-clone
``.ci/run`` gives the same result to two digits: 0.25 dB rms against a 0.20 dB spread at
slow_hot, and 0.18 dB against 0.20 dB at tt.

Where the error comes from
--------------------------

At slow_hot the predicted S21 follows the true S21 with a slope of 0.97, but scatters about it
with a standard deviation of 0.19 dB, and the ten samples sit 0.16 dB high on average. The S21
spread over the same samples is 0.20 dB. The readings do hold the gain: the best affine fit of
S21 to the logarithm of the mode 01 reading over these ten samples leaves 0.13 dB rms. That fit
is made on the samples it is judged on and shrinks every prediction towards the mean, so it
shows what the readings carry, not a law a tester could use. The scatter is the detector's own
mismatch (its arrays of 24 and 96 units and the copy mirror), which at slow_hot, where the
reading moves about 2 mV per dB, is worth about 0.4 mV. Halving it would take four times the
units, and the review of the plan (R2) found that more detecting units load the output tap.

Attempt 1: a smaller zero level
-------------------------------

The detector's no-tone output fell from 3.7 to 1.6 mV (a copy mirror of 5 over 21 degenerated
units), so that the current-sense scaling of the zero level moves the prediction about half as
much, and the detector bench moved onto the IP's own bias network. Over ten samples at slow_hot
the law's rms error fell from 0.59 dB (against a 0.41 dB spread, ``signoff run`` of the first
cut) to 0.25 dB against a 0.20 dB spread (commit 2a623a4, and again on 51bdf40). At tt it is
0.18 dB against 0.20 dB.

Attempt 2: the zero level held in volts
---------------------------------------

The law scales both the zero level and the pair's degeneration voltage by the current-sense
reading. Holding the zero level at its calibrated value and scaling only the degeneration, with
the conversion gain fitted again at the calibration point, was computed on the readings of the
run named above (no new simulation). The rms error becomes 0.21 dB at slow_hot and 0.20 dB at
tt, against spreads of 0.20 dB, and the worst error over the four corners falls from 0.41 to
0.25 dB. At tt the worst sample moves from 0.35 to 0.38 dB. The gain over the spread is within
the scatter of ten samples, and the variant would be chosen on the samples that judge it, so
the law was left as it is.

Attempt 3: the zero level alone scaled
--------------------------------------

Scaling the zero level by the current-sense reading and leaving the degeneration at its
calibrated value, computed the same way, gives 0.16 dB rms at tt but 0.80 dB at slow_hot, and
1.05 dB for the worst slow_hot sample. The degeneration's scaling is what carries the law from
27 C to 85 C, so this variant was dropped.

Result
------

The best figure is the law as built: 0.25 dB rms at slow_hot against a 0.20 dB spread, and
0.18 dB against 0.20 dB at tt. Beating the spread clearly at slow_hot needs about half the
detector's mismatch, which its tap loading does not allow in this revision. The item stays in
``signoff/pending``.
