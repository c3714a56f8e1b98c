#!/usr/bin/env python3
"""Trim search on transistor simulations."""

import bisect
import os
import pathlib
import re
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import trim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "trim.sp"
CODE_CHANGE_S = 1e-3
MAX_STEP_S = 1e-3
RANGE_CODES = (0, 7, 15)
OTHER_TEMPERATURES = (0, 70)
AC_POINTS_PER_DECADE = 50

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL|error:)|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"Unable to open|is not a valid|Undefined parameter|Too (few|many) parameters", re.M)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


class Bench:
    """Runs the tester's sequence in ngspice, one deck a code, in the run folder."""

    def __init__(self, environment):
        try:
            self.folder = pathlib.Path(environment["SIGNOFF_DIR"])
            self.header = pathlib.Path(environment["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(environment["SIGNOFF_NETLIST"])
            self.temperature = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise trim.TrimError(f"{missing.args[0]} is not set; run this under signoff") from None
        for path in (self.header, self.netlist, FIXTURE):
            if not path.is_file():
                raise trim.TrimError(f"{path} is missing")
        for old in self.folder.glob("trim_*.csv"):
            old.unlink()
        self.previous = 7
        self.seconds = 0.0

    def simulate(self, name, parameters, control, temperature):
        """Run one deck and return its log, failing on any ngspice error or a wrong temperature."""
        lines = [f"* trim {name}", f'.include "{self.header}"', f'.include "{self.netlist}"', f'.include "{FIXTURE}"',
                 ".param " + " ".join(f"{key}={value}" for key, value in parameters.items()), ".control"]
        if temperature != self.temperature:
            lines.append(f"option temp = {temperature:g}")
        lines += control + [".endc", ".end"]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        start = time.monotonic()
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                  stderr=subprocess.STDOUT, check=False)
        self.seconds += time.monotonic() - start
        text = log.read_text(errors="replace")
        if done.returncode != 0:
            raise trim.TrimError(f"ngspice exited with {done.returncode}; see {log}")
        if found := ERROR.search(text):
            line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
            raise trim.TrimError(f"ngspice: {line.strip()}; see {log}")
        used = {float(value) for value in TEMPERATURE.findall(text)}
        if used != {temperature}:
            raise trim.TrimError(f"{log} ran at {sorted(used) or 'no temperature'} C, not {temperature:g} C")
        return text

    def record(self, code, previous, temperature):
        """Simulate the tester's sequence for one code and return out at the tester's instants."""
        instants, rising, falling = trim.stimulus()
        stop = CODE_CHANGE_S + instants[-1][0] + MAX_STEP_S
        name = f"code{code}_{temperature:g}c"
        parameters = {"trim_code": code, "previous_code": previous, "tcode": CODE_CHANGE_S,
                      "tup": CODE_CHANGE_S + rising, "tdown": CODE_CHANGE_S + falling, "step": trim.STEP_V}
        control = ["save v(out)", f"tran {MAX_STEP_S:g} {stop:.6g}", f"wrdata {name}.txt v(out)"]
        (self.folder / f"{name}.txt").unlink(missing_ok=True)
        self.simulate(name, parameters, control, temperature)
        times, outs = read_waveform(self.folder / f"{name}.txt")
        return [(instant, elec, interpolate(times, outs, CODE_CHANGE_S + instant)) for instant, elec in instants]

    def corner(self, code, temperature, record_name):
        """Record one code, write it in the tester's format, and measure it from that file."""
        samples = self.record(code, self.previous, temperature)
        self.previous = code
        path = self.folder / f"{record_name}.csv"
        trim.write_samples(path, {code: samples}, mode="a")
        corner, rising, falling = trim.lower_corner(trim.read_samples(path)[code])
        print(f"code {code} at {temperature:g} C: {corner:.4g} Hz (after the rising edge {rising:.4g} Hz, "
              f"after the falling edge {falling:.4g} Hz)", flush=True)
        return corner

    def ac_corner(self, code, temperature):
        """The -3 dB corner from .ac at one code, against the gain at 1 kHz, and lout - inn at the operating point."""
        parameters = {"trim_code": code, "previous_code": code}
        control = ["save v(out) v(xdut.lout) v(xdut.xlna.inn)", "op",
                   "let op_lout_minus_inn_mv = 1e3*(v(xdut.lout) - v(xdut.xlna.inn))", "print op_lout_minus_inn_mv",
                   f"ac dec {AC_POINTS_PER_DECADE} 10m 2k", "meas ac mid_db find vdb(out) at=1e3",
                   "let corner_db = mid_db - 3", "meas ac f_corner when vdb(out)=$&corner_db rise=1"]
        name = f"ac_code{code}_{temperature:g}c"
        text = self.simulate(name, parameters, control, temperature)
        values = {}
        for key in ("op_lout_minus_inn_mv", "f_corner"):
            found = re.findall(rf"^{key}\s*=\s*(\S+)", text, flags=re.M)
            try:
                values[key] = float(found[-1])
            except (IndexError, ValueError):
                raise trim.TrimError(f"the .ac deck gave no {key}; see {self.folder}/{name}.log") from None
        return values["f_corner"], values["op_lout_minus_inn_mv"]


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file."""
    times, values = [], []
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise trim.TrimError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            moment, value = (float(field) for field in fields)
        except ValueError:
            raise trim.TrimError(f"{path}:{number}: unparsed line") from None
        if times and moment < times[-1]:
            raise trim.TrimError(f"{path}:{number}: time goes backwards")
        times.append(moment)
        values.append(value)
    if len(times) < 3:
        raise trim.TrimError(f"{path}: too few points")
    return times, values


def interpolate(times, values, instant):
    if not times[0] <= instant <= times[-1]:
        raise trim.TrimError(f"{instant:g} s is outside the waveform")
    index = max(1, bisect.bisect_left(times, instant))
    span = times[index] - times[index - 1]
    if span == 0:
        return values[index]
    share = (instant - times[index - 1]) / span
    return values[index - 1] + share * (values[index] - values[index - 1])


def main():
    try:
        bench = Bench(os.environ)
        temperature = bench.temperature

        # Search at the run's temperature
        print("search: bisection, which relies on a lower corner that rises with the code (a monotonic DAC)", flush=True)
        code, corners = trim.search(lambda chosen: bench.corner(chosen, temperature, "trim_samples"))
        chosen, _ = trim.choose(trim.read_samples(bench.folder / "trim_samples.csv"), report=lambda line: None)
        if chosen != code:
            raise trim.TrimError(f"the search chose code {code}, and its record gives code {chosen}")
        measured = len(corners)
        print(f"test time: {measured} codes x ({trim.SETTLE_S:g} s settling + 2 x {trim.WINDOW_S:g} s "
              f"pulse and sampling) = {trim.tester_time_s(measured):g} s", flush=True)

        # Measure the chosen code at 0 C and 70 C
        others = {}
        for other in OTHER_TEMPERATURES:
            bench.previous = code
            others[other] = bench.corner(code, other, f"trim_{other:g}c")

        # Measure the ends of the DAC's range, outside the tester's time
        for extra in RANGE_CODES:
            if extra not in corners:
                bench.previous = extra
                corners[extra] = bench.corner(extra, temperature, "trim_range")

        # Compare with the .ac corner at each temperature
        pulses = {temperature: corners[code]} | others
        checks = {}
        for each, pulse in pulses.items():
            ac_corner, offset_mv = bench.ac_corner(code, each)
            checks[each] = (ac_corner, (pulse / ac_corner - 1) * 100, offset_mv)
            print(f".ac at code {code} at {each:g} C: {ac_corner:.4g} Hz, the pulse gives {checks[each][1]:+.2f} %",
                  flush=True)
    except trim.TrimError as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1

    print(f"simulation time: {bench.seconds:.0f} s")
    print(f"code = {code}")
    print(f"f_low_hz = {corners[code]:.6g}")
    for other, corner in others.items():
        print(f"f_low_{other:g}c_hz = {corner:.6g}")
    for extra in RANGE_CODES:
        print(f"f_low_code{extra}_hz = {corners[extra]:.6g}")
    for each, (ac_corner, difference, offset_mv) in checks.items():
        label = "" if each == temperature else f"_{each:g}c"
        print(f"f_low_ac{label}_hz = {ac_corner:.6g}")
        print(f"ac_difference{label}_pct = {difference:.4g}")
        print(f"op_lout_minus_inn{label}_mv = {offset_mv:.4g}")
    print(f"codes_measured = {measured}")
    print(f"test_time_s = {trim.tester_time_s(measured):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
