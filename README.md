# dantest-uwb-lna

dantest-uwb-lna is an inductorless 3.1 to 10.6 GHz low-noise amplifier on IHP SG13G2 for the receive
path of an ultra-wideband radio. Resistive shunt feedback sets the input and output match. The second
stage is a Darlington-Cascode (a follower driving a common-emitter and cascode pair). A mirror bias
network fed from a 100 uA reference, an HBT power detector on the output and a DC test multiplexer let
a tester with a 6 GHz source screen the gain from one DC pin.

```
RFIN -> lna_input_stage -> lna_output_stage -> RFOUT
             ^  ISENSE          ^                 |
IREF -> lna_bias (core header, PTAT replicas, cascode bases) -> lna_detector
                                                   |
        lna_test_ctrl (sg13g2 cells) -> 3 x lna_level_shifter -> lna_test_mux -> TEST
```

## Results

Schematic netlists, least and greatest over the four locked corners (typical; slow process at
2.25 V and -20 C or 85 C; fast process at 2.75 V and 85 C), from the `signoff run` of commit
0c73d46 in a clean clone. Nothing is extracted yet.

| Figure | Limit | Result | Run |
|---|---|---|---|
| S21, least from 3.1 to 10.6 GHz | at least 13 dB | 13.39 dB (slow_hot) to 14.75 dB | sparam |
| Noise figure, greatest in band | at most 5 dB | 3.24 to 4.52 dB (slow_hot) | noise |
| S11, greatest in band | at most -7 dB | -12.07 to -9.52 dB (slow_hot) | sparam |
| S22, greatest in band | at most -8 dB | -12.57 to -11.46 dB (slow_cold) | sparam |
| Rollett K, least from 0.1 to 20 GHz | above 1 | 4.92 (slow_cold) to 5.32 | sparam |
| Magnitude of delta, greatest from 0.1 to 20 GHz | below 1 | 0.89 to 0.93 (fast_hot) | sparam |
| Phase margin, input and output loops | at least 45 deg | 133.8 deg (input, slow_hot) and up | stability |
| Transient gain, least of 3.1, 6 and 10.6 GHz tones at -40 dBm | at least 13 dB | 13.32 dB (slow_hot) to 14.66 dB | function, logic as kit transistors |
| Largest VCE of any npn13G2 at 2.75 V, modes 00, 01, 10 | at most 1.5 V | 1.32 to 1.40 V (fast_hot) | headroom |
| Largest VCE at 2.75 V with IREF off | at most 1.5 V | 0.60 to 0.75 V | headroom |
| Test-pin prediction of S21 at 6 GHz | within 1.0 dB | 0 (tt, calibration) to 0.39 dB (slow_cold) | testmode |
| Same, ten mismatch samples at tt | within 1.0 dB | 0.65 dB worst | testmode |
| Same, ten mismatch samples at slow_hot (project row) | within 1.0 dB | 1.06 dB worst, one sample over, open | testmode |
| Supply power at tt, detector on | at most 26 mW | 24.67 mW | testmode |
| IIP3 at 6 GHz, tt | at least -10 dBm | -11.7 dBm, open | make iip3 (outside CI) |

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), the failures met on the way are in
[doc/design_notes.rst](doc/design_notes.rst) and the review of the plan in
[doc/design_review.rst](doc/design_review.rst).

## Use

Two commands set up and check everything:

    make          # netlists from xschem, logic from Yosys, core layout, then the S-parameter and noise table at tt
    make test     # pytest, then signoff run of both core stages and of signoff/uwb_lna.toml

The two core stages are drawn by KLayout scripts (`layout/lna_input_stage.py` and
`layout/lna_output_stage.py`) that take every size from the schematic netlist, so a resize in xschem
needs only `make netlist layout`. `make layout-png` redraws their images in `doc/img`. Every bench of
signoff/uwb_lna.toml simulates the extracted core.

`make iip3` (a two-tone transient of the whole IP at typical) and `make calibrate` (the test-pin
law's constants, written to `lna/testpin_cal.json`) are kept out of CI.

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, xschem,
Yosys and Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS
is signed off. Open items stand in `signoff/pending`, each with its reason.

The `lna` package holds the testbench measurements that signoff runs as each bench's post step
(`python3 -m lna.post BENCH`). Its readers refuse a missing, truncated or garbled ngspice file.
