"""The whole filter in one ngspice session: codes, conditions and analyses."""

import math
from pathlib import Path

import numpy as np

from booquad import netlist, spice
from booquad.trim import CAP_BITS, Q_BITS, TONE_HZ, REFERENCE_HZ, trim

TRIM_VDD = 1.80
TRIM_TEMP = 27.0
TUNE_BITS = 7
MID_TUNE_CODE = 1 << (TUNE_BITS - 1)
TOP_TUNE_CODE = (1 << TUNE_BITS) - 1
LOWPASS = "v(outp)-v(outn)"
BANDPASS = "v(bpp)-v(bpn)"


def code_params(cap_code, q_code):
    if not 0 <= cap_code < (1 << CAP_BITS) or not 0 <= q_code < (1 << Q_BITS):
        raise ValueError(f"code out of range: cap_code {cap_code}, q_code {q_code}")
    params = {f"cap_b{bit}": (cap_code >> bit) & 1 for bit in range(CAP_BITS)}
    params.update({f"q_b{bit}": (q_code >> bit) & 1 for bit in range(Q_BITS)})
    return params


def tune_params(code):
    if not 0 <= code <= TOP_TUNE_CODE:
        raise ValueError(f"tune code out of range: {code}")
    return {f"tune_b{bit}": (code >> bit) & 1 for bit in range(TUNE_BITS)}


class FilterSession(spice.Session):
    """The top level in its testbench, with the codes and conditions as state."""

    def __init__(self, ctx, title="booquad", save=None, testbench=netlist.TESTBENCH, lines=()):
        self.ctx = ctx
        extra = list(lines)
        files = [testbench] if isinstance(testbench, (str, Path)) else list(testbench)
        has_observe = netlist.CODES_TESTBENCH in map(Path, files)
        # Only the top level's testbench has tune code pins; they hold the mid code until set.
        self.has_tune = netlist.TESTBENCH[0] in map(Path, files)
        self.tune_code = MID_TUNE_CODE
        if save is not None:
            # Keep the trim's vectors, or a later search finds nothing to read.
            nodes = ["v(outp)", "v(outn)", "v(bpp)", "v(bpn)"] + list(save)
            if has_observe:
                nodes.append("v(observe)")
            extra.append(".save " + " ".join(dict.fromkeys(nodes)))
        deck = netlist.testbench_deck(ctx, title, extra, testbench)
        super().__init__(deck, ctx.workdir, log_name=f"{deck.stem}.session.log")
        self.state = None
        self._points = {}
        self._files = 0
        # Only the top level's code-pin bench drives observe; the loop bench has no followers.
        self.mode = ObservePin(self) if has_observe else None
        self.observe = False

    def set(self, cap_code, q_code, vdd=None, temp=None, **params):
        """Load codes, supply and temperature; later analyses run there.

        With both codes None the testbench's own register drives the code pins.
        """
        vdd = self.ctx.vdd if vdd is None else vdd
        temp = self.ctx.temp if temp is None else temp
        if cap_code is None and q_code is None:
            values = {}
        else:
            values = code_params(cap_code, q_code)
            if self.mode is not None:
                values["observe_b"] = int(self.observe)
        if self.has_tune:
            values.update(tune_params(self.tune_code))
        values.update(params)
        values["vdd"] = vdd
        state = (cap_code, q_code, vdd, temp, self.observe, self.tune_code,
                 tuple(sorted(params.items())))
        if state == self.state:
            return
        lines = [f"alterparam {name}={value}" for name, value in values.items()]
        # Reset takes the deck's .temp back, so the temperature is set after it.
        lines += ["reset", f"option temp={temp}"]
        self.command(*lines)
        self.state = state

    def table(self, analysis, vectors, complex_values=True):
        self._files += 1
        path = self.ctx.workdir / f"table_{self._files}.txt"
        # Drop the plots once read, or a long search grows ngspice by gigabytes.
        self.command(analysis, f"wrdata {path.name} " + " ".join(vectors), "destroy all")
        width = 3 if complex_values else 2
        columns = spice.read_table(path, width * len(vectors))
        path.unlink()
        scale = np.array(columns[0])
        values = []
        for index in range(len(vectors)):
            base = width * index
            if complex_values:
                values.append(np.array(columns[base + 1]) + 1j * np.array(columns[base + 2]))
            else:
                values.append(np.array(columns[base + 1]))
        return scale, values

    def ac(self, start, stop, points_per_decade, vectors=(LOWPASS, BANDPASS)):
        return self.table(f"ac dec {points_per_decade} {start:g} {stop:g}", vectors)

    def hold_tune(self, code):
        """Hold a tune code, and load it at once if the session already has conditions."""
        tune_params(code)
        self.tune_code = code
        if self.state is not None:
            cap_code, q_code, vdd, temp, _, _, params = self.state
            self.set(cap_code, q_code, vdd=vdd, temp=temp, **dict(params))

    def trim(self):
        """Trim at 1.80 V and 27 C in trim mode at the mid tune code; the part is left in
        service mode."""
        if self.tune_code != MID_TUNE_CODE:
            raise ValueError(f"the trim runs at the mid tune code, not {self.tune_code}")
        return trim(self.trim_point, observe=self.mode)

    def trim_point(self, cap_code, q_code, frequency):
        """Lowpass and bandpass at 10 kHz or 1 MHz, at the trim conditions."""
        key = (cap_code, q_code, self.observe)
        if key not in self._points:
            self.set(cap_code, q_code, vdd=TRIM_VDD, temp=TRIM_TEMP)
            # One point a decade lands exactly on both trim frequencies.
            scale, (lowpass, bandpass) = self.table(
                f"ac dec 1 {REFERENCE_HZ:.0f} {TONE_HZ:.0f}", (LOWPASS, BANDPASS))
            if not (math.isclose(scale[0], REFERENCE_HZ, rel_tol=1e-9)
                    and math.isclose(scale[-1], TONE_HZ, rel_tol=1e-9)):
                raise spice.SpiceError(f"trim analysis gave frequencies {list(scale)}")
            self._points[key] = {REFERENCE_HZ: (lowpass[0], bandpass[0]),
                                 TONE_HZ: (lowpass[-1], bandpass[-1])}
        try:
            return self._points[key][frequency]
        except KeyError as error:
            raise ValueError(f"trim points exist at {REFERENCE_HZ:g} and {TONE_HZ:g} Hz, "
                             f"not {frequency:g} Hz") from error

    def noise_totals(self, analysis):
        """Integrated noise of the whole band and of every source, from a noise summary."""
        printed = self.command(analysis, "print all", "destroy all")
        return spice.read_figures(printed)

    def transient(self, step, stop, start, vectors):
        return self.table(f"tran {step:g} {stop:g} {start:g} {step:g}", vectors,
                           complex_values=False)

    def operating_point(self, vectors):
        _, values = self.table("op", vectors, complex_values=False)
        return [value[0] for value in values]


class ObservePin:
    """The observe pin of the code-pin bench, as the trim sets and reads it."""

    def __init__(self, session):
        self.session = session

    def set(self, level):
        self.session.observe = bool(level)

    def read(self):
        # Load the state first, or the pin shows the level of the last analysis.
        if self.session.state is not None:
            cap_code, q_code, vdd, temp, _, _, params = self.session.state
            self.session.set(cap_code, q_code, vdd=vdd, temp=temp, **dict(params))
        (level,) = self.session.operating_point(["v(observe)"])
        return level > self.session.ctx.vdd / 2
