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

Least and greatest over the four locked corners (typical; slow process at 2.25 V and -20 C or
85 C; fast process at 2.75 V and 85 C), from the `signoff run` in the clean-clone `.ci/run` of
commit b150c2d (54.6 minutes on eight cores, the iref_off bench among them), which gives every
figure of the run of 5258c5e to the printed digit. The amplifier core (lna_input_stage and
lna_output_stage) is drawn, and every bench simulates its extraction with wire resistance and
capacitance, marked extracted (RC). The bias network, detector, multiplexer, level shifters and
logic are simulated from their schematics, so rows that depend on them are marked schematic.
Rows marked model come from the Python model (`lna/model`, bench `model`), which cascades block
simulations of the same corner.

| Figure | Limit | Result | Source | Bench |
|---|---|---|---|---|
| S21, least from 3.1 to 10.6 GHz | at least 13 dB | 13.50 dB (slow_hot) to 14.51 dB | extracted (RC) | sparam |
| Same, ten mismatch samples at slow_hot (project row) | at least 13 dB | 13.18 dB worst | extracted (RC) | sparam |
| Noise figure, greatest in band | at most 5 dB | 3.37 to 4.46 dB (slow_hot) | extracted (RC) | noise |
| S11, greatest in band | at most -7 dB | -8.23 to -7.64 dB (slow_hot) | extracted (RC) | sparam |
| S22, greatest in band | at most -8 dB | -10.44 to -9.22 dB (slow_hot) | extracted (RC) | sparam |
| Rollett K, least from 0.1 to 20 GHz | above 1 | 3.76 (slow_cold) to 3.93 | extracted (RC) | sparam |
| Magnitude of delta, greatest from 0.1 to 20 GHz | below 1 | 0.93 to 0.96 (fast_hot) | extracted (RC) | sparam |
| Phase margin, input and output loops | at least 45 deg | 124.8 deg (input, fast_hot) and up | extracted (RC) | stability |
| IIP3 at 6 GHz | at least -10 dBm | -12.37 dBm (slow_cold) to -9.21 dBm (fast_hot), open | model | model |
| Model NF at 6 GHz against the extracted transistors | within 0.5 dB | 0.0019 dB worst | model | model |
| Model IIP3 against a two-tone of the core at 5.9 and 6.1 GHz, tt (project row) | within 0.5 dB | 0.15 dB (-10.80 against -10.65 dBm) | model and extracted (RC) core | model_twotone |
| Input stage's NF and Zin at 6 GHz, design equations against the extracted stage (project rows) | within 0.5 dB | 0.22 dB (NF, slow_hot) and 0.16 dB (Zin, slow_cold) worst | model | model |
| S21 of the model's cascade, least in band (project row) | at least 13 dB | 13.51 dB (slow_hot) to 14.52 dB | model | model |
| Noise figure of the output stage alone from 50 ohm (project row) | at most 4.5 dB | 7.23 to 8.83 dB (slow_hot), open | extracted (RC) | stage2_noise |
| Transient gain, least of 3.1, 6 and 10.6 GHz tones at -40 dBm | at least 13 dB | 13.47 dB (slow_hot) to 14.46 dB | extracted (RC) core, logic as kit transistors | function |
| Largest VCE of any npn13G2 at 2.75 V, modes 00, 01, 10 | at most 1.5 V | 1.28 to 1.37 V (fast_hot) | extracted (RC) core, schematic bias | headroom |
| Largest VCE at 2.75 V with IREF off, and with the pin open | at most 1.5 V | 0.69 V and 0.38 V worst | extracted (RC) core, schematic bias | headroom |
| Largest VCE at power-up, 2.75 V (project row) | at most 1.5 V | 1.20 to 1.30 V (fast_hot) | extracted (RC) core, schematic bias | powerup |
| Largest VCE at 2.75 V as IREF falls in 100 ns, comes back, and steps off in 1 ns, at -20 and 85 C with typical, slow and fast transistors (project row) | at most 1.5 V | 2.21 V (slow, -20 C) to 2.46 V (fast, 85 C): not met, pending | extracted (RC) core, schematic bias | iref_off |
| Base-collector forward voltage of Q3 and of the cascode Q4 under the tone at 2.25 V and -20 C (project rows) | at most 0.3 V | 0.267 and 0.270 V (slow_cold) | extracted (RC) core, schematic bias | headroom |
| Test-pin prediction of S21 at 6 GHz | within 1.0 dB | 0 (tt, calibration) to 0.49 dB (slow_cold) | schematic test path | testmode |
| Same, ten mismatch samples at tt | within 1.0 dB | 0.35 dB worst | schematic test path | testmode |
| Same, ten mismatch samples at slow_hot (project row) | within 1.0 dB | 0.56 dB worst | schematic test path | testmode |
| Supply power at tt, detector on | at most 26 mW | 25.50 mW | schematic bias | testmode |
| TEST within 20 uV (0.01 dB) into the tester's 20 pF after each switch closes, from the detector's load and from RISO with E1 behind it (project rows) | at most 100 ns | 58.5 ns worst (detector, slow_hot), 55.8 ns (current sense, slow_hot) | schematic | test_mux |
| Logic bench failures and unknown outputs after reset | none | none | gate netlist (Icarus) | logic_sim |
| Route violations, setup and hold slack over slow and fast, 5 % derate | none, at least 0 ns | 0, 15.01 ns, 0.176 ns | routed netlist (stock flow) | logic_flow |
| S11 of the input stage alone (block configuration) | at most -7 dB | -7.64 dB worst (slow_hot) | extracted (RC) | input_stage, SIGNOFF PASS |
| S22 of the output stage alone (block configuration) | at most -8 dB | -9.22 dB worst (slow_hot) | extracted (RC) | output_stage, SIGNOFF PASS |
| Series resistance, CIN to Q1's bases and CC12 to Q2's base (block configurations) | at most 1 ohm | 0.21 and 0.33 ohm | extracted (RC) | paths, SIGNOFF PASS |
| Series resistance, emitters to RE1 and RE3, beyond the resistor's contact ends | at most 0.2 ohm | 0.136 and 0.034 ohm (0.586 and 0.259 ohm as extracted) | extracted (RC) | paths, SIGNOFF PASS |
| Series resistance, bypass, coupling and feedback plates to their nodes | at most 1 ohm | 0.64 ohm worst (CF2 to RF2, 2.89 ohm as extracted) | extracted (RC) | paths, SIGNOFF PASS |
| Any drawn VSS terminal to the VSS pin | at most 0.5 ohm | 0.20 and 0.41 ohm | extracted (RC) | paths, SIGNOFF PASS |
| IIP3 at 6 GHz, two tones at 5.9 and 6.1 GHz | at least -10 dBm | -10.67 dBm at tt, -12.26 dBm at slow_cold | extracted (RC) core | make iip3 (outside CI, circuit and layout of commit 9ec4547) |

The IIP3 row misses at tt, slow_cold and slow_hot and stands in `signoff/pending` with six
attempts and the bound in `doc/attempts/iip3.rst`. Removing IREF with VCC at 2.75 V overstresses
the npn13G2 for several microseconds; that row is pending too, with three attempts in
`doc/attempts/iref_removal.rst`. Over the ten tt mismatch samples of the same
run the supply power is 23.81 to 26.37 mW (schematic bias, extracted (RC) core): one sample is
above 26 mW, which the specification states at typical only. Five planted faults run in CI: RF1 at half its width (S11), RE3 at
twice its length (the model's S21), the via array between E1 and RE1 left out of the input
stage's layout (LVS of its block configuration), the via array under CIN's strap left at the kit
via stack's defaults, which only the RC extraction sees (NF), and a break-before-make in the
logic that keeps the old switch closed (logic bench).

Every bench, transient ones included, runs on the RC extraction of the core; none stays on the
capacitance-only extraction. A testmode run at tt took 281 s on the RC extraction and 280 s on
the capacitance-only one (`signoff sim` of testmode at tt, side by side).

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), the failures met on the way are in
[doc/design_notes.rst](doc/design_notes.rst) and the review of the plan in
[doc/design_review.rst](doc/design_review.rst).

## Use

Two commands set up and check everything:

    make          # netlists from xschem, logic from Yosys, core layout, then the S-parameter and noise table at tt
    make test     # pytest, then signoff run of both core stages and of signoff/uwb_lna.toml

The two core stages are drawn by KLayout scripts (`layout/lna_input_stage.py` and
`layout/lna_output_stage.py`) that take every size from the schematic netlist, so a resize in xschem
needs only `make netlist layout`. `make layout-png` redraws their images in `doc/img`. Both core
cells are extracted with their wire resistance and capacitance (`parasitics = "rc"`), and every
bench of signoff/uwb_lna.toml, transient ones included, simulates that RC extraction; the other
cells are simulated from their schematics. The block configurations also print the series
resistance of the core's RF, emitter, bypass and VSS connections from the RC extraction
(`python3 -m lna.paths CELL`, bench `paths`), each judged beyond the resistor's own contact ends
that the kit's postsim models leave to the extraction. signoff extracts with the kit's typical via
and sheet resistances at every corner; `make rc-high` scales the extracted wires to the kit's
high-resistance values and runs the S-parameters and noise at tt and slow_hot.

`make iip3 CORNER=...` (a two-tone transient of the whole IP), `make iip3-sweep CORNER=...` (the
model's IIP3 from 3.1 to 10.6 GHz), `make crossings` (the corners that no locked corner covers),
`make rc-high`, `make ground` (S-parameters with 20 to 200 pH in the IP's VSS and VCC) and
`make calibrate` (the test-pin law's constants, written to `lna/testpin_cal.json`) are kept out of
CI. `python3 scripts/datasheet_table.py --run "..."` and `python3 scripts/datasheet_plots.py` make
the datasheet's corner tables and curves from the folders of a whole `signoff run`.

The test controller also goes through the stock OpenROAD flow scripts in `$FLOW_HOME` (bench
logic_flow, configuration in `flow/logic_flow.mk`). `make logic-flow` runs the same script into
`build/flow` and prints its detailed-route violations and worst setup and hold slack over the slow
and fast corners. The bench then proves the routed netlist equal to the Yosys netlist that the
whole-IP benches simulate.

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, xschem,
Yosys, Icarus Verilog, OpenROAD with its flow scripts, KLayout, Magic and Netgen and the IHP SG13G2
PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. Open items stand in
`signoff/pending`, each with its reason.

The `lna` package holds the testbench measurements that signoff runs as each bench's post step
(`python3 -m lna.post BENCH`). Its readers refuse a missing, truncated or garbled ngspice file.
`lna/model` is the Python model (numpy, scipy and scikit-rf): block S-parameters and noise
parameters from ngspice, their noisy cascade, a polynomial nonlinearity of each stage and the
single-loop shunt-feedback design equations. It runs as the command bench `model`
(`python3 -m lna.model`).
