"""Host side of the trim register."""

import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from booquad.trim import CAP_BITS, Q_BITS

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "booquad_trim.sv"
TOP = "booquad_trim"
WORD_BITS = CAP_BITS + Q_BITS
# a tester frame shifts observe ahead of the word
TESTER_BITS = WORD_BITS + 1
# reset codes, as the RTL parameters give them
RESET_CAP_CODE = 13
RESET_Q_CODE = 4
SCLK_HZ = 5e6
EDGE = 3e-9


class RegisterError(RuntimeError):
    """The register cannot be built, driven or read."""


def word(cap_code, q_code):
    if not 0 <= cap_code < (1 << CAP_BITS) or not 0 <= q_code < (1 << Q_BITS):
        raise ValueError(f"code out of range: cap_code {cap_code}, q_code {q_code}")
    return (cap_code << Q_BITS) | q_code


RESET_WORD = word(RESET_CAP_CODE, RESET_Q_CODE)


def bits(value):
    """Bits of a word, most significant first, as sent on sdi and read on sdo."""
    if not 0 <= value < (1 << WORD_BITS):
        raise ValueError(f"word {value} does not fit in {WORD_BITS} bits")
    return [(value >> bit) & 1 for bit in reversed(range(WORD_BITS))]


def tester_bits(value, observe):
    """Bits of a tester frame as sent on sdi: observe, then the word, most significant bit first."""
    if observe not in (0, 1):
        raise ValueError(f"observe must be 0 or 1, not {observe!r}")
    return [observe] + bits(value)


def first_word(landed, reset=RESET_WORD):
    """A word that differs from the landed word in every bit, and from the reset word."""
    mask = (1 << WORD_BITS) - 1
    candidate = landed ^ mask
    if candidate == reset:
        candidate = landed ^ (mask >> (WORD_BITS // 2))
    return candidate


@dataclass
class Line:
    """One host line as a level that changes at given times."""

    initial: int
    changes: list = field(default_factory=list)

    def set(self, time, level):
        if self.changes and time < self.changes[-1][0]:
            raise ValueError(f"change at {time:g} s comes before the last one")
        if level != self.level(math.inf):
            self.changes.append((time, level))

    def level(self, time):
        """Level that the line is driven to at this time."""
        level = self.initial
        for start, new in self.changes:
            if start <= time:
                level = new
        return level

    def points(self, high, edge=EDGE):
        """PWL pairs with an edge of the given length at each change."""
        pairs = [(0.0, self.initial * high)]
        level = self.initial
        for start, new in self.changes:
            if start <= 0 or start < pairs[-1][0]:
                raise ValueError(f"change at {start:g} s starts before the previous edge ends")
            if start > pairs[-1][0]:
                pairs.append((start, level * high))
            pairs.append((start + edge, new * high))
            level = new
        return pairs

    def pwl(self, high, edge=EDGE):
        return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in
                                 self.points(high, edge)) + ")"


class HostScript:
    """rst_n, sclk, sdi and sload as the host drives them, frame by frame.

    Data changes with the falling sclk and is taken on the rising one, half a
    period later. The host's frame is eight data clocks and one load clock; the
    tester's frame has a ninth data clock ahead of them for observe.
    """

    def __init__(self, sclk_hz=SCLK_HZ):
        self.period = 1 / sclk_hz
        self.time = 0.0
        self.lines = {"rst_n": Line(1), "sclk": Line(0), "sdi": Line(0), "sload": Line(0)}

    def _clock(self, start):
        self.lines["sclk"].set(start + self.period / 2, 1)
        self.lines["sclk"].set(start + self.period, 0)

    def wait(self, time):
        if time < self.time:
            raise ValueError(f"cannot wait until {time:g} s at {self.time:g} s")
        self.time = time

    def reset(self, low=None):
        """Pulse rst_n low. It starts high so that the register sees a falling edge."""
        low = self.period if low is None else low
        self.lines["rst_n"].set(self.time + self.period / 4, 0)
        self.lines["rst_n"].set(self.time + self.period / 4 + low, 1)
        self.time += low + self.period

    def load(self, value):
        """Shift a word in and strobe sload; return the time of the load edge.

        The register clears observe at this load, whatever it held.
        """
        return self._frame(bits(value))

    def load_tester(self, value, observe):
        """Shift observe and then a word in and strobe sload; return the time of the load edge.

        The register takes observe from this frame only if it starts right after a load
        or a reset, so that the load edge follows exactly nine shifted bits.
        """
        return self._frame(tester_bits(value, observe))

    def _frame(self, frame_bits):
        start = self.time
        for index, bit in enumerate(frame_bits):
            self.lines["sdi"].set(start + index * self.period, bit)
            self._clock(start + index * self.period)
        strobe = start + len(frame_bits) * self.period
        self.lines["sdi"].set(strobe, 0)
        self.lines["sload"].set(strobe, 1)
        self._clock(strobe)
        self.lines["sload"].set(strobe + self.period, 0)
        self.time = strobe + self.period
        return strobe + self.period / 2

    def read(self, observe=False):
        """Clock the held word out on sdo; return the sample times, one before each rising edge.

        With observe, a ninth sample reads observe after the eighth edge (see read_observe).
        """
        start = self.time
        samples = []
        for index in range(WORD_BITS):
            samples.append(start + (index + 0.25) * self.period)
            self._clock(start + index * self.period)
        self.time = start + WORD_BITS * self.period
        if observe:
            samples.append(self.read_observe())
        return samples

    def read_observe(self):
        """Hold sload high for one period with sclk idle; return the time to sample observe on sdo.

        Without an sclk edge nothing is loaded or shifted, so the codes and observe stay.
        """
        start = self.time
        self.lines["sload"].set(start, 1)
        self.lines["sload"].set(start + self.period, 0)
        self.time = start + self.period
        return start + 0.75 * self.period

    def sources(self, high, edge=EDGE):
        """Voltage sources of the four lines, on the testbench's host nodes."""
        return [f"vhost_{name} host_{name} 0 {line.pwl(high, edge)}"
                for name, line in self.lines.items()]


def bit_errors(levels, expected, threshold):
    """Sampled levels, most significant bit first, that read other than the word."""
    levels = list(levels)
    if len(levels) != WORD_BITS:
        raise RegisterError(f"{len(levels)} levels read, expected {WORD_BITS}")
    if not all(math.isfinite(level) for level in levels):
        raise RegisterError(f"a level read is not finite: {levels}")
    read = [int(level > threshold) for level in levels]
    return sum(got != want for got, want in zip(read, bits(expected)))


def read_word(levels, threshold):
    return sum(int(level > threshold) << bit
               for bit, level in zip(reversed(range(WORD_BITS)), levels))


def _checked(levels, count):
    levels = list(levels)
    if len(levels) != count:
        raise RegisterError(f"{len(levels)} levels read, expected {count}")
    try:
        levels = [float(level) for level in levels]
    except (TypeError, ValueError) as error:
        raise RegisterError(f"a level read is not a number: {levels}") from error
    if not all(math.isfinite(level) for level in levels):
        raise RegisterError(f"a level read is not finite: {levels}")
    return levels


def read_tester(levels, threshold):
    """Word and observe from a readback with observe: eight sdo levels, then observe's."""
    levels = _checked(levels, TESTER_BITS)
    return read_word(levels[:WORD_BITS], threshold), int(levels[WORD_BITS] > threshold)


def high_bits(levels, threshold):
    """Number of levels above the threshold, such as observe read at several instants."""
    levels = list(levels)
    if not levels:
        raise RegisterError("no level read")
    return sum(int(level > threshold) for level in _checked(levels, len(levels)))


def compile_rtl(workdir, source=RTL):
    """Build the register for Icarus in the run's folder; return the absolute image path."""
    image = (Path(workdir) / f"{TOP}.vvp").resolve()
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(image), str(source)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except FileNotFoundError as error:
        raise RegisterError("iverilog is not installed") from error
    if result.returncode != 0 or not image.is_file():
        raise RegisterError(f"iverilog failed on {source}:\n{result.stdout}{result.stderr}")
    return image


def cosim_model(image):
    """d_cosim model of the register, for an ngspice that runs in the image's folder.

    ngspice lowers the case of the whole model line, so an absolute path through a
    corner folder such as tt_27C_1v80 is not found. The bare file name is found from
    the session's working folder, which is the run's own.
    """
    name = Path(image).name
    if name != name.lower() or any(character in name for character in ' "[]'):
        raise RegisterError(f"image name {name!r} does not survive ngspice's model parser")
    return f'.model {TOP} d_cosim simulation="ivlng" sim_args=["{name}"]'
