# ============================================================================
# model.py: zero-crossing error model from block runs
# ============================================================================
"""Error-and-noise model of the detector's zero crossing.

The decision flips where the filter output, referred through the Gilbert
cell's slope, cancels the latch offset. Walking back to the load's phase:

    error = side * (gilbert + latch - split + delay)

    split   = arg(T_ref) - arg(T_inc) - 90        quadrature departure of the split
    delay   = tau_ref(A_ref) - tau_inc(A_inc)     limiter lags at their input amplitudes
    gilbert = theta_null - 90 (side +1) or - 270 (side -1), at the Gilbert inputs
    latch   = -V_os / S                           latch offset over the Gilbert slope

side is the sign of the load's reflection. The decision noise is the filter
output noise from .noise over the same slope, an estimate, because ngspice
has no periodic noise analysis.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from wigmat.waves import WaveError, column, phasor, read_table

ROOT = Path(__file__).resolve().parent.parent

INCIDENT_V = 0.2
BAND = (850e6, 950e6)
CONDITIONS = [(freq, gamma) for freq in BAND for gamma in (-0.6, -0.2, 0.2, 0.6)]

SWEEP_GAMMAS = (0.1, 0.15, 0.2, 0.35, 0.6)
FIRST = 60e-9
SEGMENT = 45e-9
OFFSET = 6.0
SIGNS = (-1, 1, 1, -1, -1, 1, 1, -1, -1, 1)


class ModelError(Exception):
    pass


def wrap(angle):
    """Angle in degrees folded into (-180, 180]."""
    return -((-angle + 180.0) % 360.0 - 180.0)


# ============================================================================
# Parameters and the model
# ============================================================================

@dataclass
class Parameters:
    freqs: list
    split_phase_deg: list
    split_gain_inc: list
    split_gain_ref: list
    detector: dict
    latch_offset_mv: float
    noise_mv: float
    corner: str = ""

    def split(self, freq):
        return np.interp(freq, self.freqs, self.split_phase_deg) - 90.0

    def reflected_amplitude(self, freq, gamma):
        # the incident limiter sees one amplitude at each edge, measured in the sweep
        return INCIDENT_V * abs(gamma) * np.interp(freq, self.freqs, self.split_gain_ref)

    def _between_edges(self, freq, value_at_edge):
        low, high = (value_at_edge(edge) for edge in BAND)
        share = (freq - BAND[0]) / (BAND[1] - BAND[0])
        return low + share * (high - low)

    def delay(self, freq, side, reflected):
        # each side's own run: the limiters pull each other by a few tenths
        # of a degree, differently at the two nulls
        def at_edge(edge):
            table = self.detector[f"{int(edge)} {side:+d}"]
            lag_ref = np.interp(reflected, table["amplitude_ref_v"], table["delay_ref_deg"])
            return wrap(lag_ref - table["delay_inc_deg"])
        return self._between_edges(freq, at_edge)

    def null(self, freq, side, reflected):
        nominal = 90.0 if side > 0 else 270.0

        def at_edge(edge):
            table = self.detector[f"{int(edge)} {side:+d}"]
            return wrap(np.interp(reflected, table["amplitude_ref_v"], table["null_deg"]) - nominal)
        return self._between_edges(freq, at_edge)

    def slope(self, freq, side, reflected):
        def at_edge(edge):
            table = self.detector[f"{int(edge)} {side:+d}"]
            return np.interp(reflected, table["amplitude_ref_v"], table["slope_mv_deg"])
        return self._between_edges(freq, at_edge)


def error_terms(parameters, gamma, freq):
    """Each term of the zero-crossing error in degrees, and their sum."""
    side = 1 if gamma >= 0 else -1
    reflected = parameters.reflected_amplitude(freq, gamma)
    split = parameters.split(freq)
    delay = parameters.delay(freq, side, reflected)
    gilbert = parameters.null(freq, side, reflected)
    slope = parameters.slope(freq, side, reflected)
    latch = -parameters.latch_offset_mv / slope
    return {
        "split": split,
        "delay": delay,
        "gilbert": gilbert,
        "latch": latch,
        "error": side * wrap(gilbert + latch - split + delay),
        "noise": parameters.noise_mv / abs(slope),
    }


# ============================================================================
# Block measurements from the run tables
# ============================================================================

def cycles_window(freq, stop, length):
    """Start of a window of whole cycles, about length seconds, ending at stop."""
    cycles = max(1, int(length * freq))
    return stop - cycles / freq


def average(time, values):
    """Time average over uneven steps."""
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time))
    return float(area / (time[-1] - time[0]))


def detector_sweep(table, freq, side, offset=OFFSET, first=FIRST, segment=SEGMENT, signs=SIGNS):
    """Limiter lags, Gilbert null and slope at each amplitude of the sweep.

    Each amplitude is held for two segments at opposite phase offsets. At the
    end of each segment the run gives both limiters' input amplitudes and lags
    (deg), the phase between the Gilbert inputs and the filter output.
    """
    time = column(table, "time")
    def between(positive, negative):
        return column(table, positive) - column(table, negative)

    signals = {
        "into_inc": between("v(xcore.sinc)", "v(inc_rtn)"),
        "into_ref": between("v(xcore.sref)", "v(ref_rtn)"),
        "out_inc":  between("v(xcore.ainc)", "v(xcore.ainc_b)"),
        "out_ref":  between("v(xcore.aref)", "v(xcore.aref_b)"),
        "filter":   between("v(xcore.filt_p)", "v(xcore.filt_n)"),
    }
    points = []
    for index in range(len(signs)):
        end = first + index * segment
        start = cycles_window(freq, end, 6e-9)
        wave = {name: phasor(time, signals[name], freq, start, end) for name in signals if name != "filter"}
        if min(abs(value) for value in wave.values()) == 0:
            raise WaveError(f"no signal in segment {index + 1}")
        start = cycles_window(freq, end, 4e-9)
        window = (time >= start) & (time <= end)
        if window.sum() < 8:
            raise WaveError("too few points in the filter window")
        points.append({
            "amplitude_inc": abs(wave["into_inc"]),
            "amplitude_ref": abs(wave["into_ref"]),
            "delay_inc": math.degrees(np.angle(wave["into_inc"]) - np.angle(wave["out_inc"])) % 360.0,
            "delay_ref": math.degrees(np.angle(wave["into_ref"]) - np.angle(wave["out_ref"])) % 360.0,
            "theta": math.degrees(np.angle(wave["out_ref"]) - np.angle(wave["out_inc"])) % 360.0,
            "level_mv": 1e3 * average(time[window], signals["filter"][window]),
        })

    result = {key: [] for key in ("amplitude_ref_v", "delay_ref_deg", "null_deg", "slope_mv_deg")}
    lags_inc = []
    for pair in range(0, len(signs), 2):
        one, two = points[pair], points[pair + 1]
        step = wrap(two["theta"] - one["theta"])
        expected = side * offset * (signs[pair + 1] - signs[pair])
        if abs(step - expected) > offset:
            raise WaveError(f"the Gilbert inputs moved {step:.2f} deg for a {expected:.0f} deg step")
        slope = (two["level_mv"] - one["level_mv"]) / step
        if slope == 0:
            raise WaveError("the filter output did not move")
        result["amplitude_ref_v"].append(0.5 * (one["amplitude_ref"] + two["amplitude_ref"]))
        result["delay_ref_deg"].append(0.5 * (one["delay_ref"] + two["delay_ref"]))
        result["null_deg"].append((one["theta"] - one["level_mv"] / slope) % 360.0)
        result["slope_mv_deg"].append(slope)
        lags_inc += [one["delay_inc"], two["delay_inc"]]
    if np.any(np.diff(result["amplitude_ref_v"]) <= 0):
        raise WaveError("the reflected amplitudes do not rise through the sweep")
    result["amplitude_inc_v"] = float(np.mean([point["amplitude_inc"] for point in points]))
    result["delay_inc_deg"] = float(np.mean(lags_inc))
    result["common_mode_v"] = common_mode(table, freq, first + (len(signs) - 1) * segment)
    return {key: [float(value) for value in values] if isinstance(values, list) else values
            for key, values in result.items()}


def common_mode(table, freq, stop):
    time = column(table, "time")
    start = cycles_window(freq, stop, 4e-9)
    window = (time >= start) & (time <= stop)
    both = column(table, "v(xcore.filt_p)") + column(table, "v(xcore.filt_n)")
    return float(np.mean(both[window]) / 2)


def split_transfer(table, name):
    """Phase (deg) and magnitude of a complex AC table, per frequency."""
    freqs = column(table, "frequency")
    real = column(table, f"{name}_re")
    imaginary = column(table, f"{name}_im")
    response = real + 1j * imaginary
    if np.any(np.abs(response) == 0):
        raise WaveError(f"no transfer in {name}")
    return freqs, np.degrees(np.angle(response)), np.abs(response)


# ============================================================================
# ngspice runs through the sign-off's header and netlist
# ============================================================================

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(log, name):
    """Value that ngspice printed as 'name = value'; a missing one fails."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)
    if not found:
        raise ModelError(f"the run printed no {name}")
    return float(found[-1])


INCLUDE = re.compile(r"^\.include \$ROOT/(\S+)\s*$", re.IGNORECASE)


def expand(lines, drop_include=None):
    """The project's own includes written in place, as signoff writes a deck.

    Each run starts in its own folder, where $ROOT means nothing to ngspice,
    so an include of an include could not be found otherwise.
    """
    result = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            result.append(line)
        elif match.group(1) != drop_include:
            result += expand(Path(ROOT, match.group(1)).read_text().splitlines(), drop_include)
    return result


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"missing {path}")

    def run(self, deck, name, params, drop_include=None, alone=False):
        """One ngspice run; alone puts it in a folder of its own, so that runs
        in parallel never share the files that their decks write."""
        folder = self.folder / name if alone else self.folder
        folder.mkdir(exist_ok=True)
        title, *body = Path(ROOT, deck).read_text().splitlines()
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [f".param {key}={value!r}" for key, value in params.items()]
        lines += expand(body, drop_include)
        path = folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                  text=True, timeout=600)
        except subprocess.TimeoutExpired:
            raise ModelError(f"{name}: ngspice timed out")
        log = done.stdout + done.stderr
        log_path = folder / f"{name}.log"
        log_path.write_text(log)
        if done.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses", log, re.MULTILINE):
            raise ModelError(f"{name}: ngspice failed, see {log_path.relative_to(self.folder)}")
        return log


def in_parallel(work, items, jobs):
    """work(item) for every item, at most jobs at a time, results in order."""
    if jobs < 1:
        raise ModelError("jobs must be at least 1")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(work, items))


def measure(runner, jobs=1):
    """Every block parameter of the model at the runner's corner."""
    runner.run("benches/model/split_ac.sp", "split", {})
    freqs, phase_inc, gain_inc = split_transfer(read_table(runner.folder / "split_inc.dat"), "incident")
    _, phase_ref, gain_ref = split_transfer(read_table(runner.folder / "split_ref.dat"), "reflected")

    def sweep_detector(case):
        freq, side = case
        name = f"detector_{int(freq / 1e6)}_{'p' if side > 0 else 'm'}"
        amplitudes = {f"amp{index + 1}": INCIDENT_V * gamma for index, gamma in enumerate(SWEEP_GAMMAS)}
        runner.run("benches/model/detector_sweep.sp", name,
                   {"freq": freq, "side": side, "offset": OFFSET, "first": FIRST, "segment": SEGMENT,
                    **amplitudes}, alone=True)
        return detector_sweep(read_table(runner.folder / name / "detector.dat"), freq, side)

    cases = [(freq, side) for freq in BAND for side in (1, -1)]
    detector = {f"{int(freq)} {side:+d}": result
                for (freq, side), result in zip(cases, in_parallel(sweep_detector, cases, jobs))}
    common = float(np.mean([entry["common_mode_v"] for entry in detector.values()]))

    log = runner.run("benches/model/latch_null.sp", "latch", {"vcm": common})
    if printed(log, "undecided") != 0:
        raise ModelError("the latch did not decide near its offset")
    offset = printed(log, "offset_mv")
    if abs(offset) > 7.9:
        raise ModelError(f"latch offset {offset:.2f} mV lies at the end of the search")

    log = runner.run("benches/model/filter_noise.sp", "noise", {})
    noise = 1e3 * printed(log, "onoise_total")

    return Parameters(freqs=[float(value) for value in freqs],
                      split_phase_deg=[float(wrap(r - i)) for r, i in zip(phase_ref, phase_inc)],
                      split_gain_inc=[float(value) for value in gain_inc],
                      split_gain_ref=[float(value) for value in gain_ref],
                      detector=detector, latch_offset_mv=offset, noise_mv=noise)


def search(runner, freq, gamma):
    """The zc bench's own search on the transistors."""
    name = f"zc_{label(freq, gamma)}"
    log = runner.run("benches/zc.sp", name, {"freq": freq, "gamma": gamma},
                     drop_include="build/netlist/wigmat_core.spice", alone=True)
    value = printed(log, "error_deg")
    if abs(value) >= 50:
        raise ModelError(f"{name}: the latch was undecided during the search")
    return value


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise ModelError("no values")
    return max(values, key=abs)


def agreement(predicted, measured):
    """Largest difference between model and transistors."""
    if len(predicted) != len(measured) or not predicted:
        raise ModelError("model and transistor figures do not pair up")
    return max(abs(model - transistor) for model, transistor in zip(predicted, measured))


def label(freq, gamma):
    return f"{int(freq / 1e6)}_{'m' if gamma < 0 else 'p'}{abs(gamma):.1f}".replace(".", "p")


# ============================================================================
# Command bench and model sweep
# ============================================================================

def bench(jobs=1):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise ModelError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    runner = Runner(folder, header, netlist)
    parameters = measure(runner, jobs)
    parameters.corner = os.environ.get("SIGNOFF_CORNER", "")
    Path(folder, "parameters.json").write_text(json.dumps(asdict(parameters), indent=1) + "\n")

    lines = []
    predicted, measured = [], []
    searched = in_parallel(lambda condition: search(runner, *condition), CONDITIONS, jobs)
    for (freq, gamma), transistors in zip(CONDITIONS, searched):
        terms = error_terms(parameters, gamma, freq)
        predicted.append(terms["error"])
        measured.append(transistors)
        tag = label(freq, gamma)
        lines += [f"model_{tag} = {terms['error']:.3f}", f"zc_{tag} = {measured[-1]:.3f}",
                  f"split_{tag} = {terms['split']:.3f}", f"delay_{tag} = {terms['delay']:.3f}",
                  f"gilbert_{tag} = {terms['gilbert']:.3f}", f"latch_{tag} = {terms['latch']:.3f}"]
    noise = max(error_terms(parameters, gamma, freq)["noise"] for freq, gamma in CONDITIONS)
    lines += [f"latch_offset_mv = {parameters.latch_offset_mv:.3f}",
              f"noise_mv = {parameters.noise_mv:.4f}",
              f"noise_deg = {noise:.4f}",
              f"error_deg = {worst(predicted):.3f}",
              f"agree_deg = {agreement(predicted, measured):.3f}"]
    print("\n".join(lines))


def sweep(parameters_path, table_path):
    parameters = Parameters(**json.loads(Path(parameters_path).read_text()))
    gammas = np.round(np.arange(0.1, 0.6001, 0.05), 3)
    freqs = np.arange(850e6, 950e6 + 1, 25e6)
    rows = ["freq_mhz,gamma,error_deg,split_deg,delay_deg,gilbert_deg,latch_deg,noise_deg"]
    for freq in freqs:
        for gamma in list(-gammas[::-1]) + list(gammas):
            terms = error_terms(parameters, gamma, freq)
            rows.append(f"{freq / 1e6:.0f},{gamma:+.2f},{terms['error']:.3f},{terms['split']:.3f},"
                        f"{terms['delay']:.3f},{terms['gilbert']:.3f},{terms['latch']:.3f},{terms['noise']:.4f}")
    header = (f"# generated by python3 -m wigmat.model sweep from the model's parameters at "
              f"{parameters.corner or 'an unnamed corner'} ({parameters_path}); model figures\n")
    Path(table_path).write_text(header + "\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wigmat.model")
    commands = parser.add_subparsers(dest="command")
    run = commands.add_parser("bench", help="block runs, model and transistor searches at $SIGNOFF_CORNER")
    run.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time, one thread each")
    table = commands.add_parser("sweep", help="the model alone over |G| and frequency")
    table.add_argument("parameters")
    table.add_argument("--table", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "sweep":
            sweep(args.parameters, args.table)
        else:
            bench(args.jobs)
    except (ModelError, WaveError, KeyError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
