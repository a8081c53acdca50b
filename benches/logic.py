#!/usr/bin/env python3
"""Runs the controller's testbenches under Icarus and prints failures, checks and unknown_outputs."""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

RTL = "rtl/budrail_ctrl.sv"
MAIN_BENCH = ("benches/logic/budrail_ctrl_tb.sv", "budrail_ctrl_tb")
RESET_BENCH = ("benches/logic/budrail_ctrl_reset_tb.sv", "budrail_ctrl_reset_tb")
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT_FILES = ("sg13g2_stdcell.v", "sg13g2_udp.v")

MAIN_END = re.compile(r"budrail_ctrl_tb finished: (\d+) cycles, (\d+) checks, (\d+) failures")
RESET_END = re.compile(r"budrail_ctrl_reset_tb finished: (\d+) samples, (\d+) unknown output bits")
REPORTS = ("mismatch at ", "stimulus: ", "coverage: ", "unknown output at ")
FINISH = re.compile(r".*: \$finish called at \d+ \(\d+[munpf]?s\)")


class LogicError(Exception):
    pass


# bench output

def final_line(text, top):
    """The bench's last line of the form 'TOP finished: ...'."""
    for line in text.splitlines():
        known = line.startswith(REPORTS + (f"{top} finished:",)) or FINISH.fullmatch(line)
        if line.strip() and not known:
            raise LogicError(f"unexpected line from {top}: {line!r}")
    lines = [line.strip() for line in text.splitlines() if line.startswith(f"{top} finished:")]
    if not lines:
        raise LogicError(f"{top} did not reach its final line")
    return lines[-1]


def read_main(text):
    line = final_line(text, MAIN_BENCH[1])
    match = MAIN_END.fullmatch(line)
    if not match:
        raise LogicError(f"garbled final line: {line!r}")
    cycles, checks, failures = (int(field) for field in match.groups())
    if checks == 0 or cycles == 0:
        raise LogicError(f"{MAIN_BENCH[1]} made no checks: {line!r}")
    return {"cycles": cycles, "checks": checks, "failures": failures}


def read_reset(text):
    line = final_line(text, RESET_BENCH[1])
    match = RESET_END.fullmatch(line)
    if not match:
        raise LogicError(f"garbled final line: {line!r}")
    samples, unknown = (int(field) for field in match.groups())
    if samples == 0:
        raise LogicError(f"{RESET_BENCH[1]} took no samples: {line!r}")
    return {"samples": samples, "unknown": unknown}


# Icarus

def tools():
    found = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in found.items() if path is None]
    if missing:
        raise LogicError(f"{' and '.join(missing)} not found on PATH")
    return found["iverilog"], found["vvp"]


def kit_files():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LogicError("PDK_ROOT is not set")
    paths = [Path(pdk) / KIT_VERILOG / name for name in KIT_FILES]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"{path}: missing")
    return paths


def simulate(root, work, bench, top, iverilog, vvp, kit):
    sources = [root / bench, root / RTL]
    for path in sources:
        if not path.is_file():
            raise LogicError(f"{path}: missing")
    image = work / f"{top}.vvp"
    log = work / f"{top}.log"

    # Icarus 13 still prints a "sorry" for each ifnone path in the kit's specify blocks under
    # -gno-specify. They are harmless, so only the return code judges the compile.
    command = [iverilog, "-g2012", "-gno-specify", "-s", top, "-o", str(image)]
    command += [str(path) for path in sources + kit]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (work / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        errors = [line for line in (compiled.stdout + compiled.stderr).splitlines()
                  if "ifnone" not in line]
        raise LogicError(f"compile of {bench} failed:\n" + "\n".join(errors[-20:]))

    ran = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"{top} exited with {ran.returncode}, see {log}")
    if ran.stderr.strip():
        raise LogicError(f"{top} wrote to stderr, see {log}:\n{ran.stderr.strip()}")
    return ran.stdout


def work_folder(root):
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder) if folder else root / "build" / "logic"
    work.mkdir(parents=True, exist_ok=True)
    return work


def main():
    root = Path.cwd()
    try:
        iverilog, vvp = tools()
        kit = kit_files()
        work = work_folder(root)
        start = time.perf_counter()
        main_output = simulate(root, work, *MAIN_BENCH, iverilog, vvp, kit)
        main_counts = read_main(main_output)
        reset_output = simulate(root, work, *RESET_BENCH, iverilog, vvp, kit)
        reset_counts = read_reset(reset_output)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # mismatch reports go to stderr, so stdout holds the figures alone
    for line in (main_output + reset_output).splitlines():
        if line.startswith(REPORTS):
            print(line, file=sys.stderr)
    print(f"logic: {main_counts['cycles']} cycles and {reset_counts['samples']} reset samples "
          f"in {time.perf_counter() - start:.1f} s, logs in {work}", file=sys.stderr)
    print(f"failures = {main_counts['failures']}")
    print(f"checks = {main_counts['checks']}")
    print(f"unknown_outputs = {reset_counts['unknown']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
