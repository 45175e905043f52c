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

Schematic netlists at typical (2.5 V, 27 C), from `signoff sim signoff/uwb_lna.toml BENCH --corner tt`
in this revision. Nothing is extracted yet.

| Figure | Value | Run |
|---|---|---|
| S21, least 3.1 to 10.6 GHz | 14.7 dB | sparam, schematic |
| S11, greatest in band | -11.4 dB | sparam, schematic |
| S22, greatest in band | -11.4 dB | sparam, schematic |
| Transient gain, least of three tones at -30 dBm | 14.0 dB | function, schematic, logic as kit transistors |
| IIP3 at 6 GHz | -11.7 dBm | make iip3, schematic, test path as empty stubs |
| Noise figure, greatest in band | 3.5 dB | noise, schematic, test path as empty stubs |

## Use

Two commands set up and check everything:

    make          # netlists from xschem, logic from Yosys, then the S-parameter and noise table at tt
    make test     # pytest, then signoff run signoff/uwb_lna.toml

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, xschem,
Yosys and Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS
is signed off. Open items stand in `signoff/pending`, each with its reason.

The `lna` package holds the testbench measurements that signoff runs as each bench's post step
(`python3 -m lna.post BENCH`). Its readers refuse a missing, truncated or garbled ngspice file.
