"""Design equations of the resistive shunt-feedback common-emitter stage.

The forms come from the analysis in "Design of a SiGe HBT UWB Low-Noise Amplifier Based on a
Darlington-Cascode Structure", Section 1.1. That paper writes its loop through two transistors
(a follower inside the loop), and its noise figure adds the device's input voltage noise twice
as if the two copies were uncorrelated. Put into our stages, which each close one loop around one
common-emitter transistor, its forms give RF1 of 60 to 90 ohm where the stage needs about 345
ohm. We therefore use the single-loop forms below, derived afresh for one transconductor.

The stage is a transconductor gm from base B to collector C, with a feedback impedance ZF from C
back to B, a load ZL at C (the stage's own collector resistor in parallel with the next stage),
a source impedance Zs at B and an input admittance Yb of the transistor itself at B. Emitter
degeneration ZE lowers gm to gm' = gm / (1 + gm ZE). Every argument may be complex, so a
feedback capacitor, a bypassed RE or a transistor's capacitance can be written in at one
frequency.

Derivation, for design notes. Drive B with a test voltage vx. Kirchhoff's current law at C gives
vC (1/ZF + 1/ZL) = vx (1/ZF - gm'), so the voltage gain from B to C is

    Av = vC / vB = -(gm' ZF - 1) ZL / (ZF + ZL)

and the current into B through ZF is (vx - vC) / ZF = vx (1 + gm' ZL) / (ZF + ZL). Hence

    Zin = (ZF + ZL) / (1 + gm' ZL)            in parallel with 1 / Yb

and, driving C with the source Zs left at B,

    Zout = (ZF + Zs) / (1 + gm' Zs)            in parallel with the collector resistor.

For noise, solve both node equations with every noise source in place and divide by the gain
from the source EMF. With the loop factor k = gm' ZF / (gm' ZF - 1) and Yb = 0, the noise EMF
in series with the source is

    vn = k [(1 + Zs/ZF) (en - iL/gm') + (Zs + 1/gm') iF] + Zs in

where en is the transistor's input voltage noise (base resistance, degeneration and collector
shot noise over gm), in its input current noise (base shot noise and the bias resistor), iF the
feedback resistor's noise current and iL the load's. So en enters as en^2 (1 + Rs/RF)^2, and
not as en^2 (1 + Rs^2/RF^2), which is what adding the source-side and feedback-side copies as
uncorrelated powers gives. The feedback resistor adds about Rs/RF to the noise factor, and the
load's noise is divided by gm'^2. With Yb present the same solution gives the extra terms that
noise_emf() carries.
"""

import numpy as np

from lna.noise import BOLTZMANN, T0
from lna.testpin import CHARGE


def parallel(*impedances):
    """Impedances in parallel; an infinite one is left out."""
    admittance = sum(0 if np.isinf(np.abs(z)).all() else 1 / np.asarray(z) for z in impedances)
    return 1 / admittance


def degenerated_gm(gm, emitter_impedance):
    return gm / (1 + gm * emitter_impedance)


def loop_factor(gm, feedback):
    """k = gm' ZF / (gm' ZF - 1), which tends to 1 for a strong stage."""
    return gm * feedback / (gm * feedback - 1)


def voltage_gain(gm, feedback, load):
    """Gain from base to collector, inverting: Av = -(gm' ZF - 1) ZL / (ZF + ZL)."""
    return -(gm * feedback - 1) * load / (feedback + load)


def input_impedance(gm, feedback, load, device_admittance=0):
    """Zin = (ZF + ZL) / (1 + gm' ZL), in parallel with the transistor's own 1/Yb."""
    return 1 / ((1 + gm * load) / (feedback + load) + device_admittance)


def output_impedance(gm, feedback, source, collector=np.inf, device_admittance=0):
    """Zout = (ZF + Zs') / (1 + gm' Zs'), with Zs' the source in parallel with 1/Yb, then
    in parallel with the collector resistor."""
    source = 1 / (1 / np.asarray(source, dtype=complex) + device_admittance)
    return parallel((feedback + source) / (1 + gm * source), collector)


def source_gain(gm, feedback, load, source, device_admittance=0):
    """Gain from the source EMF to the collector."""
    inner = input_impedance(gm, feedback, load, device_admittance)
    return inner / (inner + source) * voltage_gain(gm, feedback, load)


def noise_emf(gm, feedback, load, source, device_admittance=0):
    """Transfers of each noise source to an EMF in series with the source.

    Returns (en, in, iF, iL): en is a voltage in series with the transistor's base (positive
    into the control voltage), in a current into B, iF a current into B out of C through the
    feedback branch, and iL a current into C.
    """
    yb = device_admittance
    conductance = 1 / feedback
    beside = 1 / source + conductance + yb
    margin = gm - conductance
    en = source * (beside * gm - yb * margin) / margin
    current = source * np.ones_like(en)
    feedback_noise = source * (1 + beside / margin)
    load_noise = -source * beside / margin
    return en, current, feedback_noise, load_noise


def noise_factor(gm, feedback, load, source, en2, in2, correlation=0, device_admittance=0,
                 temperature=T0, load_noise=None):
    """IEEE noise factor of the stage from a source at 290 K.

    en2 and in2 are the transistor's input noise densities (V^2/Hz, A^2/Hz) and correlation the
    cross density <en in*>. The feedback and load are passive branches at `temperature`, so each
    makes a noise current of 4kT Re(1/Z) (an RF with its series capacitor makes 4kT RF / |ZF|^2).
    A load that is partly noiseless, such as a bench's port, gives its own noise current PSD
    (A^2/Hz) as load_noise.
    """
    to_en, to_in, to_feedback, to_load = noise_emf(gm, feedback, load, source, device_admittance)
    thermal = 4 * BOLTZMANN * temperature
    if load_noise is None:
        load_noise = thermal * np.real(1 / np.asarray(load, dtype=complex))

    power = (np.abs(to_en) ** 2 * en2 + np.abs(to_in) ** 2 * in2
             + 2 * np.real(to_en * np.conj(to_in) * correlation)
             + np.abs(to_feedback) ** 2 * thermal * np.real(1 / np.asarray(feedback, dtype=complex))
             + np.abs(to_load) ** 2 * load_noise)
    return 1 + power / (4 * BOLTZMANN * T0 * np.real(source))


def noise_figure_db(*args, **keywords):
    return 10 * np.log10(noise_factor(*args, **keywords))


def hbt_noise(collector_current, gm, base_resistance, emitter_resistance, beta,
              device_admittance=0, temperature=T0):
    """Input noise densities (en2, in2, <en in*>) of a bipolar transistor.

    The collector's shot noise 2qIc appears at the input twice, as ic/gm in series and as
    ic Yb/gm into the base, and the two copies are fully correlated. At 6 GHz the second copy
    is as large as the base's own shot noise, so the cross term must be kept. The emitter
    resistance is the whole degeneration's real part, the transistor's own included.
    """
    thermal = 4 * BOLTZMANN * temperature
    collector_shot = 2 * CHARGE * collector_current
    transfer = device_admittance / gm
    en2 = thermal * (base_resistance + emitter_resistance) + collector_shot / gm ** 2
    in2 = 2 * CHARGE * collector_current / beta + collector_shot * np.abs(transfer) ** 2
    correlation = collector_shot / gm * np.conj(transfer)
    return en2, in2, correlation
