"""Small-signal and DC model of Budrail in named parameters taken from block runs."""
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23


@dataclass
class Amplifier:
    gm: float             # FB to GATE transconductance at DC (S); a rising FB raises GATE
    pole1: float          # poles of that transconductance (rad/s)
    pole2: float
    g_out: float          # output conductance at GATE (S)
    c_out: float          # output capacitance at GATE, Miller capacitor excluded (F)
    c_miller: float       # VOUT to GATE (F)
    c_indirect: float     # VOUT into SRC2, the source of the output cascode (F)
    c_feedforward: float  # VIN into SRC2 (F)
    g_cascode: float      # conductance at SRC2, through which its current reaches GATE (S)
    c_cascode: float      # SRC2 to ground, both capacitors into it included (F)
    g_supply: float       # GATE current per volt of VIN with GATE held, the feed-forward excluded (S)
    c_supply: float       # and its capacitive part (F)
    c_input: float        # FB input capacitance (F)
    noise_white: float    # input-referred noise floor (V/rtHz)
    flicker_corner: float  # frequency where the flicker noise equals the floor (Hz)
    offset: float         # FB - VREF at which the amplifier holds the pass gate for the load (V)


@dataclass
class PassArray:
    gm: float
    gmb: float
    gds: float            # drain conductance, the minimum-load sink included (S)
    c_gate_source: float  # GATE to VIN, the 2 pF capacitor included (F)
    c_gate_drain: float   # GATE to VOUT (F)
    c_drain: float        # VOUT to the other held ports, Cgd excluded (F)
    c_well_drain: float   # transcapacitance from WELL to the drain current (F)
    g_junction: float     # forward-biased source junctions, WELL to VIN (S)
    c_well_source: float  # WELL to VIN within the array (F)
    c_well: float         # WELL to every other node within the array, VIN included (F)


@dataclass
class WellBias:
    g_out: float          # output conductance at WELL at DC (S)
    bandwidth: float      # where the driver's conductance rolls off (rad/s)
    tracking: float       # share of VIN that WELL follows at DC, unloaded
    c_bypass: float       # WELL to VIN (F)


@dataclass
class Divider:
    ratio: float          # FB / VOUT at DC
    r_thevenin: float     # seen from FB (ohm)
    c_feedforward: float  # VOUT to FB (F)
    g_load: float         # current per volt taken from VOUT (S)


@dataclass
class Regulator:
    amp: Amplifier
    array: PassArray
    well: WellBias
    divider: Divider
    c_output: float       # 200 pF of cap_cmim (F)
    r_reference: float    # VREF source resistance (ohm)
    vref: float
    temp_c: float


def s_of(freq):
    return 2j * np.pi * np.asarray(freq, float)


# blocks

def amp_transconductance(amp, s):
    return amp.gm / ((1 + s / amp.pole1) * (1 + s / amp.pole2))


def divider_ratio(regulator, s):
    """FB over VOUT, with the amplifier's input capacitance on FB."""
    divider, amp = regulator.divider, regulator.amp
    g_top = 1 / (divider.r_thevenin / divider.ratio)
    g_bottom = 1 / (divider.r_thevenin / (1 - divider.ratio))
    return (g_top + s * divider.c_feedforward) / (g_top + g_bottom + s * (divider.c_feedforward + amp.c_input))


def well_tracking(regulator, s):
    """WELL over VIN: the generator and the pass sources pull WELL toward VIN, the bypass holds it there."""
    well, array = regulator.well, regulator.array
    driver = well.g_out / (1 + s / well.bandwidth)
    toward_vin = driver * well.tracking + array.g_junction + s * (well.c_bypass + array.c_well_source)
    return toward_vin / (driver + array.g_junction + s * (well.c_bypass + array.c_well))


# the loop

def gate_admittance(regulator, s):
    amp, array = regulator.amp, regulator.array
    return amp.g_out + s * (amp.c_out + amp.c_miller + array.c_gate_source + array.c_gate_drain)


def miller(regulator, s):
    return s * (regulator.amp.c_miller + regulator.array.c_gate_drain)


def cascode_node(regulator, s):
    amp = regulator.amp
    return amp.g_cascode + s * amp.c_cascode


def through_cascode(regulator, s):
    """Current into GATE per ampere into SRC2."""
    return regulator.amp.g_cascode / cascode_node(regulator, s)


def gate_per_vout(regulator, s):
    """GATE moved by VOUT through the amplifier, the Miller path and the capacitor into the cascode."""
    amp = regulator.amp
    return (amp_transconductance(amp, s) * divider_ratio(regulator, s) + miller(regulator, s)
            + s * amp.c_indirect * through_cascode(regulator, s)) / gate_admittance(regulator, s)


def gate_per_vin(regulator, s):
    """GATE moved by VIN with the loop open: the amplifier's supply coupling, the feed-forward and Cgs."""
    amp, array = regulator.amp, regulator.array
    return (amp.g_supply + s * (amp.c_supply + array.c_gate_source)
            + s * amp.c_feedforward * through_cascode(regulator, s)) / gate_admittance(regulator, s)


def output_admittance(regulator, s):
    """VOUT to AC ground with the gate held; c_indirect reaches ground through SRC2."""
    array, indirect = regulator.array, s * regulator.amp.c_indirect
    return regulator.divider.g_load + array.gds + s * (regulator.c_output + array.c_drain) + miller(regulator, s) \
        + indirect * (1 - indirect / cascode_node(regulator, s))


def loop_gain(regulator, s):
    array = regulator.array
    return (array.gm - miller(regulator, s)) * gate_per_vout(regulator, s) / output_admittance(regulator, s)


def supply_current(regulator, s):
    """Current that VIN drives into VOUT with the loop open: gds, what the gate and well fail to follow,
    and the feed-forward's share of SRC2 that c_indirect passes on to VOUT."""
    array, amp = regulator.array, regulator.amp
    gate = gate_per_vin(regulator, s)
    well = well_tracking(regulator, s)
    return (array.gm * (1 - gate) + miller(regulator, s) * gate + array.gds
            + (array.gmb + s * array.c_well_drain) * (1 - well)
            + s * amp.c_indirect * s * amp.c_feedforward / cascode_node(regulator, s))


def supply_gain(regulator, freq):
    """VOUT over VIN."""
    s = s_of(freq)
    return supply_current(regulator, s) / (output_admittance(regulator, s) * (1 + loop_gain(regulator, s)))


def output_impedance(regulator, freq):
    s = s_of(freq)
    return 1 / (output_admittance(regulator, s) * (1 + loop_gain(regulator, s)))


def psrr_db(gain):
    return -20 * np.log10(np.abs(gain))


# noise

def thermal(resistance, temp_c):
    """sqrt(4kTR) in V/rtHz."""
    return np.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * resistance)


def input_noise(regulator, freq):
    """Noise referred to FB: the amplifier, the VREF source behind the input capacitance, the divider."""
    amp = regulator.amp
    freq = np.asarray(freq, float)
    s = s_of(freq)
    own = amp.noise_white ** 2 * (1 + amp.flicker_corner / freq)
    reference = np.abs(thermal(regulator.r_reference, regulator.temp_c)
                       / (1 + s * regulator.r_reference * amp.c_input)) ** 2
    divider = thermal(regulator.divider.r_thevenin, regulator.temp_c) ** 2
    return np.sqrt(own + reference + divider)


def noise_density(regulator, freq, well_noise=0.0):
    """Output noise density (V/rtHz). An input noise e at FB reaches VOUT as -T/beta times e, and
    well_noise (V/rtHz at WELL, open circuit) through gmb."""
    s = s_of(freq)
    closed = output_admittance(regulator, s) * (1 + loop_gain(regulator, s))
    from_input = (regulator.array.gm - miller(regulator, s)) * amp_transconductance(regulator.amp, s) \
        / gate_admittance(regulator, s) / closed
    from_well = regulator.array.gmb / closed
    return np.sqrt(np.abs(from_input * input_noise(regulator, freq)) ** 2 + np.abs(from_well * well_noise) ** 2)


# DC

def vout_dc(regulator):
    """The loop holds FB at VREF plus the offset that the amplifier needs to hold the pass gate."""
    return (regulator.vref + regulator.amp.offset) / regulator.divider.ratio


def dc_output_resistance(regulator):
    return float(np.real(output_impedance(regulator, [1e-3])[0]))
