"""ngspice runs: batch decks and one interactive session kept open."""

import itertools
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    """ngspice failed or printed something that cannot be read."""


def run_batch(deck_path, workdir, timeout=1800):
    """Run a deck in batch mode and return its standard output."""
    deck_path = Path(deck_path)
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir, capture_output=True,
                            text=True, timeout=timeout)
    (Path(workdir) / (deck_path.stem + ".log")).write_text(result.stdout + result.stderr)
    _check(result.stdout + result.stderr, deck_path)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {deck_path}")
    return result.stdout


ERROR_LINE = re.compile(r"^\s*error\b|\berror:|singular matrix|timestep too small|no convergence",
                        re.IGNORECASE)
# d_cosim reports a missing or spent Icarus image as a note or a warning and runs on with
# its outputs at zero, so these lines fail a run too.
COSIM_LINE = re.compile(r"unable to open input file|can not be reused|"
                        r"mismatched xspice/co-simulator", re.IGNORECASE)


def _check(text, where):
    for line in text.splitlines():
        if COSIM_LINE.search(line) or (ERROR_LINE.search(line) and "warning" not in line.lower()):
            raise SpiceError(f"ngspice reported '{line.strip()}' in {where}")


def read_figures(text):
    """Lines 'name = number' as a dict (ngspice print and echo output)."""
    figures = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_table(path, columns):
    """Columns of a wrdata file: x then (real, imag) or value per vector."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise SpiceError(f"unreadable line in {path}: {line!r}") from error
    if not rows:
        raise SpiceError(f"{path} holds no data")
    if any(len(row) != len(rows[0]) for row in rows):
        raise SpiceError(f"{path} has rows of unequal length")
    if len(rows[0]) != columns:
        raise SpiceError(f"{path} has {len(rows[0])} columns, expected {columns}")
    return list(zip(*rows))


class Session:
    """One interactive ngspice process, so one mismatch draw holds for a whole search."""

    def __init__(self, deck_path, workdir, log_name="session.log"):
        self.workdir = Path(workdir)
        self.log = open(self.workdir / log_name, "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.workdir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        bufsize=1)
        self._marks = itertools.count()
        self.command("set num_threads=1")
        self.command(f"source {Path(deck_path).resolve()}")

    def command(self, *lines):
        """Send lines and return what ngspice printed for them."""
        mark = f"booquad_mark_{next(self._marks)}"
        text = "\n".join(lines) + f"\necho {mark}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise SpiceError("ngspice session ended unexpectedly") from error
        output = []
        for line in self.process.stdout:
            if line.strip() == mark:
                break
            output.append(line)
        else:
            raise SpiceError("ngspice session ended before answering:\n" + "".join(output[-20:]))
        printed = "".join(output)
        self.log.write(printed)
        self.log.flush()
        _check(printed, "session")
        return printed

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
