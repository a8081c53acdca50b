"""Small-signal and DC model of Budrail, assembled from block admittances."""
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23

# unknown node voltages of the regulator; VIN is the driven supply
NODES = ("gate", "vout", "fb", "well", "vref")


@dataclass
class Block:
    """Currents into a block's ports: current[row] = sum over ports of admittance[row][port] * v(port).

    Each entry is an array over the model's frequencies. Ports and rows are regulator
    nodes (or "vin"); a block that holds one of its ports through an ideal source in the
    regulator has no row for it.
    """
    name: str
    admittance: dict = field(default_factory=dict)   # (row, port): complex array

    def entry(self, row, port):
        return self.admittance.get((row, port))


def kcl(blocks, index):
    """Nodal matrix and supply column at one frequency: matrix @ v + column * v(vin) = injected current."""
    size = len(NODES)
    matrix = np.zeros((size, size), complex)
    column = np.zeros(size, complex)
    for block in blocks:
        for (row, port), values in block.admittance.items():
            if row not in NODES:
                continue
            if port == "vin":
                column[NODES.index(row)] += values[index]
            else:
                matrix[NODES.index(row), NODES.index(port)] += values[index]
    return matrix, column


def solve(blocks, count):
    """Supply gain VOUT/VIN and the transimpedance from a current injected at each node to VOUT."""
    supply_gain = np.zeros(count, complex)
    to_vout = np.zeros((count, len(NODES)), complex)
    out = NODES.index("vout")
    for index in range(count):
        matrix, column = kcl(blocks, index)
        inverse = np.linalg.inv(matrix)
        supply_gain[index] = -(inverse @ column)[out]
        to_vout[index] = inverse[out]
    return supply_gain, to_vout


def psrr_db(supply_gain):
    return -20 * np.log10(np.abs(supply_gain))


def noise_density(to_vout, sources):
    """Output noise density (V/rtHz) from uncorrelated current sources [(node, density in A/rtHz)]."""
    power = np.zeros(to_vout.shape[0])
    for node, density in sources:
        power += np.abs(to_vout[:, NODES.index(node)] * density) ** 2
    return np.sqrt(power)


def resistor_noise(resistance, temp_c):
    """Thermal current noise of a resistor, sqrt(4kT/R) in A/rtHz."""
    return np.sqrt(4 * BOLTZMANN * (temp_c + 273.15) / resistance)


def vout_dc(vref, beta, amp_short_current, amp_fb_transconductance):
    """VOUT from the divider ratio and the amplifier held at the pass gate that the load needs.

    With GATE, FB and VOUT held at the set point, the amplifier still drives amp_short_current
    out of GATE (its offset, and the finite gain against the gate voltage that the pass array
    needs for the load). FB must move by -I / gm to null it, and VOUT by that over beta.
    """
    return (vref - amp_short_current / amp_fb_transconductance) / beta


def output_resistance(to_vout):
    """Load regulation in V/A: the DC transimpedance at VOUT, set by the pass array's gm and gds
    against the loop gain of the amplifier and divider."""
    return float(np.real(to_vout[0, NODES.index("vout")]))


def shunt(name, node, admittance):
    """A one-port from a node to ground (a capacitor, a source resistance)."""
    return Block(name, {(node, node): np.asarray(admittance, complex)})
