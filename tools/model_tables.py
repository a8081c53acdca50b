#!/usr/bin/env python3
"""Write the model's parameter and agreement tables of the datasheet from the model runs of a sign-off run."""
import argparse
import datetime
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = ".. model tables: written by tools/model_tables.py, do not edit by hand"
END = ".. end of model tables"
RUN = re.compile(r"^(?P<corner>\w+?)_iload_(?P<load>[0-9.e-]+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CORNERS = ("tt", "slow", "fast")

# label, then (figure, format) for each value in the cell
PARAMETERS = [
    ("amplifier gm (uS), p1, p2 (MHz)", [("amp_gm_us", ".0f"), ("amp_pole1_mhz", ".0f"), ("amp_pole2_mhz", "pole")]),
    ("go (uS), Co, Cm (pF)", [("amp_g_out_us", ".3g"), ("amp_c_out_pf", ".2f"), ("amp_c_miller_pf", ".2f")]),
    ("Ci, Cffw (pF), gcascode (uS), Ccascode (pF)", [("amp_c_indirect_pf", ".2f"), ("amp_c_feedforward_pf", ".2f"),
                                                      ("amp_g_cascode_us", ".0f"), ("amp_c_cascode_pf", ".2f")]),
    ("gsupply (uS), Csupply, Cin (pF)", [("amp_g_supply_us", ".3g"), ("amp_c_supply_pf", ".2f"),
                                         ("amp_c_input_pf", ".2f")]),
    ("input noise floor (nV/rtHz), flicker corner (kHz), offset (mV)",
     [("amp_noise_white_nv", ".1f"), ("amp_flicker_corner_khz", ".0f"), ("amp_offset_mv", ".2f")]),
    ("pass gm, gmb, gds (mS)", [("array_gm_us", "kilo"), ("array_gmb_us", "kilo"), ("array_gds_us", "kilo")]),
    ("Cgs, Cgd, Cdrain, Cwd (pF)", [("array_c_gate_source_pf", ".2f"), ("array_c_gate_drain_pf", ".2f"),
                                    ("array_c_drain_pf", ".2f"), ("array_c_well_drain_pf", ".3g")]),
    ("gj (uS), Cws, Cwell (pF)", [("array_g_junction_us", ".3g"), ("array_c_well_source_pf", ".2f"),
                                  ("array_c_well_pf", ".2f")]),
    ("well gw (uS), ww (kHz), kw0, Cbypass (pF)", [("well_g_out_us", ".3g"), ("well_bandwidth_khz", ".3g"),
                                                   ("well_tracking", ".3f"), ("well_c_bypass_pf", ".3g")]),
    ("divider beta, Rth (kOhm), Cff (pF), Gload (uS)", [("divider_ratio", ".3f"), ("divider_r_thevenin_kohm", ".3g"),
                                                         ("divider_c_feedforward_pf", ".2f"),
                                                         ("divider_g_load_us", ".3g")]),
    ("Cout (pF)", [("c_output_pf", ".0f")]),
]
AGREEMENT = [("model_psrr_1k_db", "transistor_psrr_1k_db", ".1f"), ("model_psrr_1meg_db", "transistor_psrr_1meg_db", ".2f"),
             ("model_noise_10k_nv", "transistor_noise_10k_nv", ".1f"), ("model_vout_v", "transistor_vout_v", ".4f")]


class TableError(Exception):
    pass


def read_figures(log):
    """{figure: value} of the "name = value" lines that a run printed."""
    if not log.is_file():
        raise TableError(f"{log}: missing")
    figures = {}
    for line in log.read_text().splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise TableError(f"{log}: cannot read {line.strip()}") from None
    return figures


def read_runs(folder):
    """{(corner, load): {figure: value}} from each run's command.log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TableError(f"{folder}: missing")
    runs = {}
    for path in sorted(folder.iterdir()):
        match = RUN.match(path.name)
        if not match:
            continue
        runs[(match["corner"], float(match["load"]))] = read_figures(path / "command.log")
    if not runs:
        raise TableError(f"{folder}: no model runs")
    return runs


# a fitted pole this far above the fit's 100 MHz band leaves the response as it is
FAR_POLE_MHZ = 1e5


def cell(figures, name, form):
    if name not in figures:
        raise TableError(f"no figure {name}")
    value = figures[name]
    if form == "kilo":
        return f"{value / 1e3:.3g}"
    if form == "pole":
        return "none" if value > FAR_POLE_MHZ else f"{value:.0f}"
    return f"{value:{form}}"


def parameter_table(runs):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Parameter"] + [f"     - {corner}" for corner in CORNERS]
    for label, values in PARAMETERS:
        lines.append(f"   * - {label}")
        for corner in CORNERS:
            figures = runs.get((corner, 0.01))
            if figures is None:
                raise TableError(f"no model run at {corner} and 10 mA")
            lines.append("     - " + ", ".join(cell(figures, name, form) for name, form in values))
    return lines


def agreement_table(runs):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner, load",
             "     - PSRR 1 kHz, model / transistors (dB)", "     - PSRR 1 MHz (dB)", "     - Noise 10 kHz (nV/rtHz)",
             "     - VOUT (V)"]
    for (corner, load), figures in sorted(runs.items(), key=lambda item: (item[0][0] != "tt", item[0][0], item[0][1])):
        lines.append(f"   * - {corner}, {1e3 * load:g} mA")
        for model, transistors, form in AGREEMENT:
            lines.append(f"     - {cell(figures, model, form)} / {cell(figures, transistors, form)}")
    return lines


def update(document, runs, stamp):
    text = Path(document).read_text()
    if BEGIN not in text or END not in text:
        raise TableError(f"{document}: no model table markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    block = [BEGIN, "", f"The parameters at 10 mA, from {stamp}:", ""] + parameter_table(runs) + [
        "", "The agreement at every load and corner of the same run:", ""] + agreement_table(runs) + ["", END]
    Path(document).write_text(head + "\n".join(block) + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "budrail" / "spec" / "model")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.rst")
    args = parser.parse_args(argv)
    try:
        runs = read_runs(args.runs)
        when = datetime.datetime.fromtimestamp(args.runs.stat().st_mtime, datetime.timezone.utc)
        stamp = (f"the model bench of ``signoff run signoff/budrail.toml`` on {when:%Y-%m-%d %H:%M} UTC "
                 "(control core extracted)")
        update(args.datasheet, runs, stamp)
    except (TableError, OSError) as error:
        print(f"model_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
