"""Trim register benches in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "booquad_trim.sv"
BENCHES = [
    ("booquad_trim_tb", "failures"),
    ("booquad_trim_reset_tb", "reset_unknown_bits"),
]
TIMEOUT_S = 300


class BenchError(Exception):
    pass


def run(command, workdir):
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    if result.returncode != 0:
        sys.stdout.write(output)
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}")
    return output


def run_bench(top, figure, workdir):
    source = ROOT / "tests" / "logic" / f"{top}.sv"
    image = workdir / f"{top}.vvp"

    # Compile the design with its bench
    print(f"compiling {top}", flush=True)
    warnings = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(DESIGN),
                    str(source)], workdir)
    sys.stdout.write(warnings)

    # Simulate and relay the bench's own report
    print(f"simulating {top}", flush=True)
    output = run(["vvp", "-n", str(image)], workdir)
    sys.stdout.write(output)
    sys.stdout.flush()

    # Require one figure line and a finished run
    values = re.findall(rf"^{figure} = (\d+)$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{top} printed {len(values)} lines of {figure}, expected one")
    if "$finish called" not in output:
        raise BenchError(f"{top} did not reach its end")
    return int(values[0])


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"{tool} is not on PATH", flush=True)
            return 1
    version = run(["iverilog", "-V"], workdir).splitlines()[0]
    print(version, flush=True)

    try:
        for top, figure in BENCHES:
            run_bench(top, figure, workdir)
    except BenchError as error:
        print(f"logic bench failed: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
