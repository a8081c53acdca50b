#!/usr/bin/env python3
"""Budrail model bench: block simulations, the model built from them, and the regulator for comparison."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import budrail_model as model  # noqa: E402
from measure import MeasureError, at_frequency, read_wrdata, vector  # noqa: E402

DECKS = ROOT / "model" / "decks"
VREF = 0.6
VREF_SOURCE = 10e3
NOISE_FREQUENCY = 10e3
BENCH_GRID = {"points": 10, "fstart": 10, "fstop": 100e6}
RECORD_GRID = {"points": 20, "fstart": 1, "fstop": 100e6}
ITERATIONS = 10
PLACEHOLDER = re.compile(r"\{(\w+)\}")


class BenchError(Exception):
    pass


class Simulator:
    """Runs the model's decks with the corner's header and netlist, one ngspice process at a time."""

    def __init__(self, folder, header, netlist, grid):
        self.folder, self.header, self.netlist, self.grid = Path(folder), Path(header), Path(netlist), grid
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: missing")
        init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if not init.is_file():
            raise BenchError(f"{init}: missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")

    def run(self, deck, **values):
        values = {**self.grid, **values}
        title, _, body = (DECKS / f"{deck}.sp").read_text().partition("\n")

        def fill(match):
            if match.group(1) not in values:
                raise BenchError(f"{deck}.sp: no value for {{{match.group(1)}}}")
            return f"{values[match.group(1)]:.9g}"

        body = PLACEHOLDER.sub(fill, body)
        body = body.replace(".include spice/", f".include {ROOT}/spice/")
        path = self.folder / f"{deck}.sp"
        path.write_text(f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}")
        log = self.folder / f"{deck}.log"
        env = {**os.environ, "PDK": "ihp-sg13g2"}
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=env,
                                    capture_output=True, text=True, timeout=900)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck}: ngspice did not finish") from None
        log.write_text(result.stdout + result.stderr)
        errors = [line for line in (result.stdout + result.stderr).splitlines() if re.search(r"\bError\b", line)]
        if result.returncode != 0 or errors:
            raise BenchError(f"{deck}: ngspice failed ({errors[:2] or result.returncode}); see {log}")

    def read(self, name):
        return read_wrdata(self.folder / name)

    def sweep(self, name):
        """A frequency sweep, refused unless it lies on the model's grid."""
        freq, vectors = self.read(name)
        decades = np.log10(self.grid["fstop"] / self.grid["fstart"])
        grid = self.grid["fstart"] * np.logspace(0, decades, round(decades * self.grid["points"]) + 1)
        if freq.size != grid.size or not np.allclose(freq, grid, rtol=1e-6):
            raise BenchError(f"{name}: {freq.size} frequencies, not the {grid.size} of the model's grid")
        return freq, vectors

    def value(self, name, column):
        _, vectors = self.read(name)
        values = vector(vectors, column, name)
        if values.size != 1:
            raise BenchError(f"{name}: {column} is not one value")
        return float(np.real(values[0]))


# block runs

def reference(sim):
    sim.run("reference")
    iea, iwell = sim.value("reference_op.txt", "iea_a"), sim.value("reference_op.txt", "iwell_a")
    if not (0 < iea < 1e-4 and 0 < iwell < 1e-4):
        raise BenchError(f"reference: outputs {iea:.3g} A and {iwell:.3g} A, not running")
    _, iea_noise = sim.sweep("reference_iea_noise.txt")
    _, iwell_noise = sim.sweep("reference_iwell_noise.txt")
    return {"iea": iea, "iwell": iwell,
            "iea_noise": np.abs(vector(iea_noise, "onoise_spectrum")),
            "iwell_noise": np.abs(vector(iwell_noise, "onoise_spectrum"))}


def divider(sim, vout):
    sim.run("divider", vout=vout)
    freq, from_vout = sim.sweep("divider_from_vout.txt")
    _, from_fb = sim.sweep("divider_from_fb.txt")
    _, noise = sim.sweep("divider_noise.txt")
    beta = vector(from_vout, "v(fb)")
    fb_admittance = 1 / vector(from_fb, "v(fb)")
    fb_to_vout = -vector(from_fb, "i(vout)") / vector(from_fb, "v(fb)")
    block = model.Block("divider", {
        ("fb", "fb"): fb_admittance,
        ("fb", "vout"): -beta * fb_admittance,
        ("vout", "fb"): fb_to_vout,
        ("vout", "vout"): -vector(from_vout, "i(vout)") - fb_to_vout * beta,
    })
    return {"freq": freq, "block": block,
            "beta": sim.value("divider_op.txt", "fb_v") / vout,
            "current": sim.value("divider_op.txt", "divider_a"),
            "noise": np.abs(vector(noise, "onoise_spectrum") * fb_admittance)}


def gate_for(sim, target, vout, well, sense):
    """Gate voltage at which the pass array carries the target current, and its well and sense currents."""
    sim.run("pass_gate", vout=vout, well=well, sense=sense)
    gate, vectors = sim.read("pass_gate.txt")
    current = vector(vectors, "pass_a")
    if not (current.min() < target < current.max()):
        raise BenchError(f"pass_gate: {target:.3g} A is outside {current.min():.3g} to {current.max():.3g} A")
    order = np.argsort(current)
    voltage = float(np.interp(target, current[order], gate[order]))
    well_current = float(np.interp(voltage, gate, vector(vectors, "well_a")))
    sense_current = float(np.interp(voltage, gate, vector(vectors, "sense_a")))
    return voltage, well_current, sense_current


def well_voltage(sim, well_current, iwell_bias):
    sim.run("well_bias", well_current=well_current, iwell_bias=iwell_bias)
    return sim.value("well_op.txt", "well_v")


def operating_point(sim, ref, vout, load):
    """Gate, well and sense of the blocks at the load, iterated until the well settles."""
    well, well_current, sense = sim.grid["vdd"] - 0.6, 0.2e-6, 0.45
    for _ in range(ITERATIONS):
        new_well = well_voltage(sim, well_current, ref["iwell"])
        gate, pass_well_current, sense_current = gate_for(sim, load, vout, new_well, sense)
        sim.run("error_amp", gate=gate, vout=vout, vref=VREF, iea=ref["iea"], sense=sense_current,
                gate_inductance=1e-12)
        new_sense = sim.value("amp_op.txt", "sense_v")
        if abs(new_well - well) < 0.2e-3 and abs(new_sense - sense) < 1e-3:
            return {"gate": gate, "well": new_well, "well_current": well_current,
                    "sense": new_sense, "sense_current": sense_current}
        # half steps, because the well voltage and the pass-well current pull against each other
        well_current = (well_current + pass_well_current) / 2
        well, sense = new_well, new_sense
    raise BenchError(f"the block operating point did not settle in {ITERATIONS} passes")


def admittances(sim, name, files, rows):
    """Block admittance matrix from runs that drive one port each: Y[row, port] = -i(source of row)."""
    table = {}
    for port, file in files.items():
        _, vectors = sim.sweep(file)
        for row, source in rows.items():
            table[(row, port)] = -vector(vectors, f"i({source})", file)
    return model.Block(name, table)


def pass_array(sim, op, vout):
    sim.run("pass_array", gate=op["gate"], vout=vout, well=op["well"], sense=op["sense"])
    files = {port: f"pass_from_{port}.txt" for port in ("gate", "vout", "well", "vin")}
    return admittances(sim, "pass_array", files, {"gate": "vgate", "vout": "vout", "well": "vwell"})


def error_amp(sim, op, ref, vout):
    values = dict(gate=op["gate"], vout=vout, vref=VREF, iea=ref["iea"], sense=op["sense_current"])
    sim.run("error_amp", gate_inductance=1e-12, **values)
    files = {"fb": "amp_from_fb.txt", "vref": "amp_from_vref.txt", "gate": "amp_from_gate.txt",
             "vout": "amp_from_comp.txt", "vin": "amp_from_vin.txt"}
    block = admittances(sim, "error_amp", files,
                        {"gate": "vgate", "vout": "vcomp", "fb": "vfb", "vref": "vref"})
    _, from_bias = sim.sweep("amp_from_bias.txt")
    short_current = sim.value("amp_op.txt", "gate_a")
    sim.run("error_amp_noise", gate_inductance=1e6, **values)
    _, noise = sim.sweep("amp_noise.txt")
    return {"block": block, "short_current": short_current,
            "bias_to_gate": np.abs(vector(from_bias, "i(vgate)")),
            "noise": np.abs(vector(noise, "inoise_spectrum"))}


def well_bias(sim, op, ref):
    well_voltage(sim, op["well_current"], ref["iwell"])
    _, impedance = sim.sweep("well_impedance.txt")
    _, tracking = sim.sweep("well_tracking.txt")
    _, from_bias = sim.sweep("well_from_bias.txt")
    _, noise = sim.sweep("well_noise.txt")
    admittance = 1 / vector(impedance, "v(well)")
    block = model.Block("well_bias", {("well", "well"): admittance,
                                      ("well", "vin"): -admittance * vector(tracking, "v(well)")})
    return {"block": block,
            "noise": np.abs(vector(noise, "onoise_spectrum") * admittance),
            "bias_to_well": np.abs(vector(from_bias, "v(well)") * admittance)}


def output(sim, vout):
    sim.run("output", vout=vout)
    _, vectors = sim.sweep("output.txt")
    return model.shunt("output", "vout", -vector(vectors, "i(vout)"))


def regulator(sim, load):
    sim.run("regulator", vref=VREF, iload=load)
    _, psrr = sim.sweep("regulator_psrr.txt")
    _, noise = sim.sweep("regulator_noise.txt")
    return {"vout": sim.value("regulator_op.txt", "vout_v"),
            "supply_gain": vector(psrr, "v(vout)"),
            "noise": np.abs(vector(noise, "onoise_spectrum"))}


# the model

def build(sim, load, temp):
    ref = reference(sim)
    first = divider(sim, 0.8)
    vout = VREF / first["beta"]
    div = divider(sim, vout)
    op = operating_point(sim, ref, vout, load + div["current"])
    amp = error_amp(sim, op, ref, vout)
    well = well_bias(sim, op, ref)
    freq = div["freq"]
    blocks = [amp["block"], pass_array(sim, op, vout), well["block"], div["block"], output(sim, vout),
              model.shunt("vref_source", "vref", np.full(freq.size, 1 / VREF_SOURCE))]
    gm_amp = -float(np.real(amp["block"].entry("gate", "fb")[0]))
    sources = [
        ("gate", np.abs(amp["block"].entry("gate", "fb")) * amp["noise"]),
        ("vref", np.full(freq.size, model.resistor_noise(VREF_SOURCE, temp))),
        ("fb", div["noise"]),
        ("well", well["noise"]),
        ("gate", amp["bias_to_gate"] * ref["iea_noise"]),
        ("well", well["bias_to_well"] * ref["iwell_noise"]),
    ]
    supply_gain, to_vout = model.solve(blocks, freq.size)
    return {"freq": freq, "blocks": blocks, "op": op, "reference": ref,
            "output_resistance": model.output_resistance(to_vout),
            "supply_gain": supply_gain, "noise": model.noise_density(to_vout, sources),
            "vout": model.vout_dc(VREF, div["beta"], amp["short_current"], gm_amp),
            "amp_gm": gm_amp}


def pass_terms(blocks):
    """gm, gmb and gds of the pass array at the lowest frequency, from its admittances."""
    array = next(block for block in blocks if block.name == "pass_array")
    return {name: abs(float(np.real(array.entry("vout", port)[0])))
            for name, port in (("gm", "gate"), ("gmb", "well"), ("gds", "vout"))}


def figures(result, transistors):
    freq = result["freq"]
    model_noise = at_frequency(freq, result["noise"], NOISE_FREQUENCY)
    transistor_noise = at_frequency(freq, transistors["noise"], NOISE_FREQUENCY)
    if not transistor_noise > 0:
        raise BenchError("the regulator's noise at 10 kHz is not positive")
    rejection = model.psrr_db(result["supply_gain"])
    measured = model.psrr_db(transistors["supply_gain"])
    terms = pass_terms(result["blocks"])
    return {
        "noise_error_pct": 100 * abs(model_noise - transistor_noise) / transistor_noise,
        "model_noise_10k_nv": 1e9 * model_noise,
        "transistor_noise_10k_nv": 1e9 * transistor_noise,
        "model_psrr_1k_db": at_frequency(freq, rejection, 1e3),
        "transistor_psrr_1k_db": at_frequency(freq, measured, 1e3),
        "model_psrr_1meg_db": at_frequency(freq, rejection, 1e6),
        "transistor_psrr_1meg_db": at_frequency(freq, measured, 1e6),
        "model_vout_v": result["vout"],
        "model_output_resistance_mohm": 1e3 * result["output_resistance"],
        "transistor_vout_v": transistors["vout"],
        "amp_gm_us": 1e6 * result["amp_gm"],
        "pass_gm_ms": 1e3 * terms["gm"],
        "pass_gmb_ms": 1e3 * terms["gmb"],
        "pass_gds_ms": 1e3 * terms["gds"],
    }


def write_record(path, result, transistors):
    columns = np.column_stack([result["freq"], model.psrr_db(result["supply_gain"]),
                               model.psrr_db(transistors["supply_gain"]), result["noise"], transistors["noise"]])
    np.savetxt(path, columns, header="frequency model_psrr_db transistor_psrr_db model_noise transistor_noise",
               comments="")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", action="store_true", help="the wide sweep, written to record.txt")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        grid = dict(RECORD_GRID if args.records else BENCH_GRID, vdd=float(os.environ["SIGNOFF_VDD"]))
        load = float(os.environ["SIGNOFF_ILOAD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        sim = Simulator(folder / "model", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], grid)
        result = build(sim, load, temp)
        transistors = regulator(sim, load)
        values = figures(result, transistors)
        if args.records:
            write_record(folder / "record.txt", result, transistors)
    except KeyError as error:
        print(f"model bench: {error} is not set", file=sys.stderr)
        return 1
    except (BenchError, MeasureError, np.linalg.LinAlgError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
