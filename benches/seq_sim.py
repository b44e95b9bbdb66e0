#!/usr/bin/env python3
# ----------------------------------------------------------------------
# seq_sim.py  Icarus runs of the sequencer bench and reset test
# ----------------------------------------------------------------------
"""Runs the self-checking sequencer bench, the reset test and the count of
switching instants in Icarus.

The benches are compiled from the project's root with iverilog -g2012 and
run with vvp in the work folder ($SIGNOFF_DIR under signoff). The figures
failures, unknown_after_reset and the switching instants of a pixel, check
and test frame are printed as "name = N". The script exits non-zero when a
bench does not compile, vvp fails, or a bench prints a figure line not
exactly once.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

WRAPPER = "rtl/seq_cosim.sv"
SEQUENCER = "rtl/sequencer.sv"
BENCHES = (
    ("seq_check", ("benches/seq/frame_model.sv", "benches/seq/seq_check.sv"), ("failures",)),
    ("seq_reset", ("benches/seq/seq_reset.sv",), ("unknown_after_reset",)),
    ("seq_instants", ("benches/seq/frame_model.sv", "benches/seq/seq_instants.sv"), ("instants_pixel", "instants_check", "instants_test")),
)


class BenchError(Exception):
    pass


def read_figure(text, name):
    """The count N of the one line 'name = N' in a bench's output."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{name}: {len(values)} figure lines in the bench output, one expected")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise BenchError(f"{name}: '{values[0]}' is not a count")
    return int(values[0])


def run_bench(top, sources, work):
    """Compile and run one bench, and return what it printed."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{top}: missing source {source}")

    image = work / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", top, *sources],
                              capture_output=True, text=True)
    (work / f"{top}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{top}: iverilog failed\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    (work / f"{top}.log").write_text(output)
    if ran.returncode != 0:
        raise BenchError(f"{top}: vvp exited with {ran.returncode}\n{output}")
    return output


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sequencer", default=SEQUENCER, help="sequencer source to check")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/seq_sim"),
                        help="folder for the compiled benches and their logs")
    arguments = parser.parse_args()

    work = Path(arguments.work)
    work.mkdir(parents=True, exist_ok=True)

    status = 0
    for top, bench, figures in BENCHES:
        try:
            output = run_bench(top, [*bench, WRAPPER, arguments.sequencer], work)
            values = {figure: read_figure(output, figure) for figure in figures}
        except BenchError as error:
            print(f"seq_sim: {error}", file=sys.stderr)
            status = 1
            continue
        for line in output.splitlines():
            if " = " not in line and "$finish" not in line:
                print(f"{top}: {line}")
        for figure, value in values.items():
            print(f"{figure} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
