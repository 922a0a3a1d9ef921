"""Fit of the receiver's Verilog-A model to transistor runs at one corner, and its comparison with them."""

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

from . import eye, fit
from .prbs import pwl_line
from .waves import MeasureError, write_table, crossings, fail, read_columns, report, run_folder, supply_volts, value_at

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "bench" / "model"
# The tpd and dcd rows bind at VREF 0.8 V, so the fit is made there.
VREF = 0.8
# The fit spans the smallest overdrive and the large-swing PRBS's, so the compared ones lie inside it or just beyond.
FITTED_OVERDRIVES = (0.05, 0.5)
CHECKED_OVERDRIVE = 0.1
STEPPED_OVERDRIVES = (0.1, 0.2, 0.3, 0.6)
STEP_PERIOD = 30e-9
GM_STEP = 0.2e-3
SWEPT_OVERDRIVES = (0.05, 0.1, 0.15, 0.2, 0.3, 0.5, 0.6)
SUPPLIES = (3.0, 3.3, 3.6)
MODEL_BITS = 1016
EYE_SWING = 0.2
LARGE_SWING = 0.5
TAIL_STEP = 0.4
EYE_TRACES = 60
SETTLE = 20e-9

# MODES
PINS = "IN INB VREF PD DIFF HYS1 HYS0 OUT VDDIO VDD 0"
HYSTERESIS_CODES = ("01", "10", "11")
NOMINAL_WIDTH = {"01": 20e-3, "10": 40e-3, "11": 60e-3}
# Each triangle holds a width 25 % over nominal with 5 mV of offset.
HYSTERESIS_SPAN = {code: 1.25 * width / 2 + 5e-3 for code, width in NOMINAL_WIDTH.items()}
RAMP_RATE = 22e3  # V/s, as in bench/hys.sp
# Only code 10 is fitted. The model's width is linear in the code, so codes 01 and 11 are judged where nothing is set.
FITTED_CODE = "10"
WIDTH_SHARE = {"01": 0.5, "10": 1.0, "11": 1.5}
WIDTH_TOLERANCE = 0.002
DIFFERENTIAL_COMMON = 0.8
DIFFERENTIAL_LEG = 0.05

# STARTING POINT OF THE FIT
START = {"rise_capacitance": 0.2e-12, "fall_capacitance": 0.2e-12,
         "rise_time_constant": 2.5e-9, "fall_time_constant": 2.5e-9}
WAKE_START = 5e-9

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")
PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)")
SIMULATOR_ERROR = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)


class Corner:
    """The corner that signoff runs this command at, from its environment."""

    def __init__(self, environment=os.environ):
        self.folder = run_folder()
        self.name = environment.get("SIGNOFF_CORNER", "")
        self.vdd = supply_volts()
        self.files = {}
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            path = Path(environment.get(key, ""))
            if not environment.get(key) or not path.is_file():
                raise MeasureError(f"{key} is {environment.get(key, '')!r}, not a file")
            self.files[key] = path
        if not self.name:
            raise MeasureError("SIGNOFF_CORNER is not set")


def dut(model):
    return f"Nrx {PINS} rxmodel" if model else f"xdut {PINS} sawrx"


def bench_lines(name):
    path = ROOT / "bench" / name
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"bench/{name}: {error.strerror}") from None
    return [line for line in text.splitlines() if not line.lower().startswith(".include")]


def fixture(model, mode="single_ended.sp"):
    """The test fixture of bench/fixture.sp and the mode's own lines (bench/single_ended.sp or bench/inb_pad.sp),
    with their includes dropped, around transistors or the model."""
    lines = bench_lines("fixture.sp")
    receivers = [index for index, line in enumerate(lines) if line.split()[:1] == ["xdut"]]
    if len(receivers) != 1:
        raise MeasureError(f"bench/fixture.sp holds {len(receivers)} xdut lines, one expected")
    if lines[receivers[0]].split() != dut(False).split():
        raise MeasureError(f"bench/fixture.sp: the receiver is {lines[receivers[0]]!r}, not {dut(False)!r}")
    if model:
        lines[receivers[0]] = dut(True)
    return "\n".join(lines + bench_lines(mode))


def receiver(parameters):
    """The receiver's own lines: the levels above the leaves, or the model card."""
    if parameters is None:
        return "\n".join(f".include {ROOT / 'spice' / name}" for name in ("sawrx.spice", "sawrx_preamp.spice"))
    words = [f"+ {name}={value:.6g}" for name, value in sorted(parameters.items())]
    return "\n".join([".model rxmodel sawrx_model"] + words)


def simulate(corner, template, name, parameters=None, fields=None, mode="single_ended.sp"):
    """Write a deck from a template in bench/model, run it, and return ngspice's output."""
    text = (TEMPLATES / template).read_text()
    values = {"HEADER": corner.files["SIGNOFF_HEADER"], "NETLIST": corner.files["SIGNOFF_NETLIST"],
              "ROOT": ROOT, "VREF": VREF, "VDD": corner.vdd, "WAVES": f"{name}.txt",
              "RECEIVER": receiver(parameters), "FIXTURE": fixture(parameters is not None, mode),
              "DUT": dut(parameters is not None)}
    values.update(fields or {})
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text:
        raise MeasureError(f"{template}: a field is left unfilled")
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    waves = corner.folder / f"{name}.txt"
    if waves.exists():
        waves.unlink()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True,
                                text=True, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"{name}: ngspice did not run: {error}") from None
    output = result.stdout + result.stderr
    (corner.folder / f"{name}.log").write_text(output)
    problem = SIMULATOR_ERROR.search(output)
    if result.returncode or problem:
        reason = problem.group(0).strip() if problem else f"exit status {result.returncode}"
        raise MeasureError(f"{name}: ngspice failed ({reason}), see {name}.log")
    return output


def printed(output, names, deck):
    """The figures named in ngspice's output, each of which must be there."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"{deck}: no {', '.join(missing)} in the output")
    return {name: found[name.lower()] for name in names}


def defaults(path=ROOT / "model" / "sawrx.va"):
    """The parameter defaults typed into the Verilog-A model, {name: value}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = PARAMETER.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{path}: {name} is declared twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: the default of {name} is {value!r}, not a number") from None
    if not found:
        raise MeasureError(f"{path}: holds no parameter")
    return found


def default_drift(parameters, typed):
    """Largest relative difference, in %, between fitted parameters and the typed defaults."""
    drifts = []
    for name, value in parameters.items():
        if name not in typed:
            raise MeasureError(f"the model has no default for {name}")
        if typed[name] == 0:
            raise MeasureError(f"the default of {name} is zero, so its drift has no scale")
        drifts.append(abs(value / typed[name] - 1) * 100)
    if not drifts:
        raise MeasureError("no fitted parameter to compare with the defaults")
    return max(drifts)


def step_pattern(overdrives, vref=VREF, period=STEP_PERIOD):
    """PWL source with one rise and one fall at each overdrive in turn, and the stop time of the deck.

    The low level steps to the next overdrive before that overdrive's rise, so every edge swings
    symmetrically about VREF as in the single-overdrive deck.
    """
    points = []
    for index, overdrive in enumerate(overdrives):
        start = index * period
        low, high = vref - overdrive, vref + overdrive
        points += [(start + (0.1e-9 if index else 0), low), (start + 10e-9, low), (start + 10.1e-9, high),
                   (start + 20e-9, high), (start + 20.1e-9, low), (start + period, low)]
    words = " ".join(f"{moment * 1e9:.4f}n {level:.6g}" for moment, level in points)
    return f"vdata data_source 0 pwl({words})", len(overdrives) * period


def window(columns, start, stop):
    """The samples of each column with start <= time < stop."""
    kept = [index for index, moment in enumerate(columns["time"]) if start <= moment < stop]
    return {key: [values[index] for index in kept] for key, values in columns.items()}


def edge_delays(time, pad, out, vref, half):
    """Delay of each output edge from the pad crossing VREF to OUT crossing half, as the tpd bench times it."""
    delays = {}
    for edge, direction in (("rise", 1), ("fall", -1)):
        inputs = crossings(time, pad, vref, direction)
        if not inputs:
            raise MeasureError(f"the pad never crosses VREF on its {edge}")
        outputs = [moment for moment in crossings(time, out, half, direction) if moment > inputs[0]]
        if not outputs:
            raise MeasureError(f"OUT never follows the pad's {edge}")
        delays[edge] = outputs[0] - inputs[0]
    return delays


def wake_time(time, pd, out, vdd):
    """From PD falling through VDD/2 to the last rise of OUT through 90 % of VDD, as the wake bench times it."""
    falls = crossings(time, pd, vdd / 2, -1)
    rises = crossings(time, out, 0.9 * vdd, 1)
    if not falls or not rises or rises[-1] < falls[0]:
        raise MeasureError("OUT never rises after PD falls")
    if out[-1] < 0.9 * vdd:
        raise MeasureError(f"OUT ends at {out[-1]:.3g} V, below 90 % of VDD")
    return rises[-1] - falls[0]


# TRANSISTOR AND MODEL RUNS

def delays_at(corner, overdrive, parameters=None):
    name = f"{'model' if parameters else 'transistor'}_tpd_{round(overdrive * 1e3)}mv"
    simulate(corner, "tpd.sp", name, parameters, {"OVERDRIVE": overdrive})
    columns = read_columns(corner.folder / f"{name}.txt", ["time", "v(inpad)", "v(out)"])
    return edge_delays(columns["time"], columns["v(inpad)"], columns["v(out)"], VREF, corner.vdd / 2)


def stepped_delays(corner, parameters=None, overdrives=STEPPED_OVERDRIVES):
    """Delays at several overdrives from one deck, {"rise": {overdrive: s}, "fall": {...}}."""
    name = f"{'model' if parameters else 'transistor'}_tpd_steps"
    pattern, stop = step_pattern(overdrives)
    simulate(corner, "tpd_steps.sp", name, parameters, {"PATTERN": pattern, "STOP": f"{stop:.6g}"})
    columns = read_columns(corner.folder / f"{name}.txt", ["time", "v(inpad)", "v(out)"])
    return stepped_table(columns, overdrives, VREF, corner.vdd / 2)


def stepped_table(columns, overdrives, vref, half, period=STEP_PERIOD):
    """Each overdrive's edge delays, timed within its own period of the stepped deck."""
    table = {edge: {} for edge in fit.EDGES}
    for index, overdrive in enumerate(overdrives):
        piece = window(columns, index * period, (index + 1) * period)
        if not piece["time"]:
            raise MeasureError(f"no samples for {round(overdrive * 1e3)} mV overdrive")
        for edge, delay in edge_delays(piece["time"], piece["v(inpad)"], piece["v(out)"], vref, half).items():
            table[edge][overdrive] = delay
    return table


def delay_table(corner, overdrives, parameters=None):
    """{"rise": {overdrive: s}, "fall": {...}}."""
    table = {edge: {} for edge in fit.EDGES}
    for overdrive in overdrives:
        for edge, delay in delays_at(corner, overdrive, parameters).items():
            table[edge][overdrive] = delay
    return table


def transistor_gm(corner):
    """The preamp's gm at each VDDIO, and its tail current averaged over them."""
    gm_names = [f"gm_{supply:.1f}" for supply in SUPPLIES]
    tail_names = [f"tail_{supply:.1f}" for supply in SUPPLIES]
    fields = {"LOW": f"{VREF - TAIL_STEP:.6g}", "HIGH": f"{VREF + TAIL_STEP:.6g}"}
    values = printed(simulate(corner, "gm.sp", "transistor_gm", fields=fields), gm_names + tail_names,
                     "transistor_gm")
    tails = [values[name] * 1e-6 for name in tail_names]
    if min(tails) <= 0:
        raise MeasureError("transistor_gm: a tail current reading is not positive")
    return {supply: values[name] * 1e-6 for supply, name in zip(SUPPLIES, gm_names)}, sum(tails) / len(tails)


def gm_sweep_fields(trip, resistance):
    """The model gm deck's two-point sweep, one step wide and centred on trip.

    The sweep ends half a step past its second point. Ending exactly on it, the printed ends could round to a span
    just under one step, and ngspice then swept a single point (slow, 105 C).
    """
    return {"LOW": f"{trip - GM_STEP / 2:.6g}", "HIGH": f"{trip + GM_STEP:.6g}", "STEP": f"{GM_STEP:.6g}",
            "RESISTANCE": f"{resistance:.6g}"}


def measured_model_gm(corner, parameters, trip):
    """The model's gm at each VDDIO from PRE across the preamp resistance for a DC step of IN about trip."""
    resistance = parameters.get("preamp_resistance") or defaults().get("preamp_resistance")
    if not resistance or resistance <= 0:
        raise MeasureError("the model has no positive default for preamp_resistance")
    names = [f"gm_{supply:.1f}" for supply in SUPPLIES]
    values = printed(simulate(corner, "model_gm.sp", "model_gm", parameters, gm_sweep_fields(trip, resistance)),
                     names, "model_gm")
    gm = {supply: values[name] * 1e-6 for supply, name in zip(SUPPLIES, names)}
    if min(gm.values()) <= 0:
        raise MeasureError("model_gm: a gm reading is not positive")
    return gm


def offset(corner, parameters=None):
    name = f"{'model' if parameters else 'transistor'}_offset"
    return printed(simulate(corner, "offset.sp", name, parameters), ["offset_mv"], name)["offset_mv"] * 1e-3


def hysteresis_runs(name, codes=HYSTERESIS_CODES, spans=HYSTERESIS_SPAN, rate=RAMP_RATE):
    """The hys deck's control lines: one transient for each code, its pins set and IN - VREF a triangle of its
    span, each written to NAME_CODE.txt."""
    lines = []
    for code in codes:
        span = spans[code]
        lines += [f"alterparam bit1 = {int(code[0])}", f"alterparam bit0 = {int(code[1])}",
                  f"alterparam span = {span:.6g}", "reset", f"tran 20n {4 * span / rate:.6g} 0 5n",
                  "let overdrive = v(IN) - v(VREF)", f"wrdata {name}_{code}.txt overdrive v(OUT)", ""]
    return {"RUNS": "\n".join(lines).rstrip()}


def hysteresis_trips(columns, half):
    """IN - VREF where OUT crosses half going up and going down, (up, down) in V, from one triangle's columns
    "time", "overdrive" and "v(out)".

    OUT must rise exactly once while IN ramps up and fall exactly once while it ramps down.
    """
    time, overdrive, out = columns["time"], columns["overdrive"], columns["v(out)"]
    if len(time) < 3:
        raise MeasureError(f"{len(time)} samples, too few for a triangle")
    apex = time[overdrive.index(max(overdrive))]
    rises, falls = crossings(time, out, half, 1), crossings(time, out, half, -1)
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"OUT rises {len(rises)} and falls {len(falls)} times through VDD/2, once each expected")
    if not rises[0] < apex < falls[0]:
        raise MeasureError(f"OUT rises at {rises[0] * 1e6:.4g} us and falls at {falls[0] * 1e6:.4g} us, "
                           f"not either side of the triangle's top at {apex * 1e6:.4g} us")
    return value_at(time, overdrive, rises[0]), value_at(time, overdrive, falls[0])


def hysteresis_width(up, down):
    """(width, centre) in V from the trips going up and down. The up trip must lie above the down trip."""
    if up <= down:
        raise MeasureError(f"OUT rises at {up * 1e3:.3g} mV and falls at {down * 1e3:.3g} mV, "
                           "so it shows no hysteresis")
    return up - down, (up + down) / 2


def hysteresis(corner, parameters=None, codes=HYSTERESIS_CODES):
    """Each code's width and centre from slow triangles of IN, {code: (width, centre)} in V."""
    name = f"{'model' if parameters else 'transistor'}_hys"
    for code in codes:
        path = corner.folder / f"{name}_{code}.txt"
        if path.exists():
            path.unlink()
    simulate(corner, "hys.sp", name, parameters, hysteresis_runs(name, codes))
    widths = {}
    for code in codes:
        columns = read_columns(corner.folder / f"{name}_{code}.txt", ["time", "overdrive", "v(out)"])
        try:
            widths[code] = hysteresis_width(*hysteresis_trips(columns, corner.vdd / 2))
        except MeasureError as error:
            raise MeasureError(f"{name}, code {code}: {error}") from None
    return widths


def hysteresis_parameters(width):
    """The model's three widths from the fitted width of code 10."""
    return {f"hysteresis_{code}": share * width for code, share in WIDTH_SHARE.items()}


def differential_pattern(common=DIFFERENTIAL_COMMON, leg=DIFFERENTIAL_LEG):
    """The sources of IN and INB, moving apart by leg about common, with the tpd deck's timing."""
    low, high = common - leg, common + leg
    edges = [(0, low), (10e-9, low), (10.1e-9, high), (20e-9, high), (20.1e-9, low)]
    words = " ".join(f"{moment * 1e9:.4g}n {level:.6g}" for moment, level in edges)
    opposite = " ".join(f"{moment * 1e9:.4g}n {2 * common - level:.6g}" for moment, level in edges)
    return {"DATA": f"vdata data_source 0 pwl({words})", "INB": f"vinb inb_source 0 pwl({opposite})",
            "COMMON": f"{common:.6g}"}


def differential_delays(corner, parameters=None):
    """Each edge's delay in the differential mode, from the pads' crossing to OUT at VDD/2, {"rise": s, ...}."""
    name = f"{'model' if parameters else 'transistor'}_diff"
    simulate(corner, "diff.sp", name, parameters, differential_pattern(), mode="inb_pad.sp")
    columns = read_columns(corner.folder / f"{name}.txt", ["time", "v(inpad)", "v(inbpad)", "v(out)"])
    difference = [data - complement for data, complement in zip(columns["v(inpad)"], columns["v(inbpad)"])]
    return edge_delays(columns["time"], difference, columns["v(out)"], 0.0, corner.vdd / 2)


def wake_run(corner, name, parameters=None):
    simulate(corner, "wake.sp", name, parameters)
    columns = read_columns(corner.folder / f"{name}.txt", ["time", "v(pd)", "v(out)"])
    return columns, wake_time(columns["time"], columns["v(pd)"], columns["v(out)"], corner.vdd)


def prbs_run(corner, name, bits, parameters=None, swing=EYE_SWING):
    pattern = pwl_line(bits, eye.START, eye.INTERVAL, eye.EDGE)
    stop = eye.START + len(bits) * eye.INTERVAL
    simulate(corner, "prbs.sp", name, parameters, {"PATTERN": pattern, "STOP": f"{stop:.6g}", "SWING": swing})
    columns = read_columns(corner.folder / f"{name}.txt", ["time", "v(out)"])
    return columns, eye.measure_eye(columns["time"], columns["v(out)"], corner.vdd / 2, bits,
                                    eye.START, eye.INTERVAL, SETTLE)


# FIT

def transistor_figures(corner):
    """The transistors' delays, offset, gm, tail current and wake-up at this corner."""
    transistor = {"delays": delay_table(corner, FITTED_OVERDRIVES), "offset": offset(corner)}
    transistor["gm"], transistor["tail"] = transistor_gm(corner)
    for edge, delays in stepped_delays(corner).items():
        transistor["delays"][edge].update(delays)
    transistor["wake_waves"], transistor["wake"] = wake_run(corner, "transistor_wake")
    transistor["hysteresis"] = hysteresis(corner)
    transistor["differential"] = differential_delays(corner)
    return transistor


def fit_parameters(corner, transistor):
    """The model's parameters fitted to the transistor figures, and the count of model runs."""
    gm_nominal, gm_slope = fit.gm_line(transistor["gm"])
    parameters = {"gm_nominal": gm_nominal, "gm_slope": gm_slope, "input_offset": transistor["offset"],
                  "tail_current": transistor["tail"], "wake_time_constant": WAKE_START}
    parameters.update(hysteresis_parameters(transistor["hysteresis"][FITTED_CODE][0]))
    parameters.update(START)
    fitted = {edge: {overdrive: transistor["delays"][edge][overdrive] for overdrive in FITTED_OVERDRIVES}
              for edge in fit.EDGES}
    parameters, _, runs = fit.fit_delays(lambda trial: delay_table(corner, FITTED_OVERDRIVES, trial), fitted,
                                         parameters)

    def model_wake(time_constant):
        return wake_run(corner, "model_wake", dict(parameters, wake_time_constant=time_constant))[1]

    first = max(transistor["wake"] / 2, 0.2e-9)
    parameters["wake_time_constant"], _, wake_runs = fit.fit_one(model_wake, transistor["wake"], first)

    # HYSTERESIS
    # The model's OUT lags the ramp as the transistors' does, so the width is solved on the model's own triangle
    # of code 10 and not taken as the parameter.
    def model_width(width):
        trial = dict(parameters, **hysteresis_parameters(width))
        return hysteresis(corner, trial, (FITTED_CODE,))[FITTED_CODE][0]

    target = transistor["hysteresis"][FITTED_CODE][0]
    width, _, width_runs = fit.fit_one(model_width, target, target, tolerance=WIDTH_TOLERANCE)
    parameters.update(hysteresis_parameters(width))
    return parameters, runs + wake_runs + width_runs


def fit_model(corner):
    """Transistor figures, fitted parameters and the model's figures at this corner."""
    transistor = transistor_figures(corner)
    parameters, runs = fit_parameters(corner, transistor)
    model = {"delays": stepped_delays(corner, parameters), "runs": runs, "offset": offset(corner, parameters)}
    model["gm"] = measured_model_gm(corner, parameters, model["offset"])
    model["wake_waves"], model["wake"] = wake_run(corner, "model_wake", parameters)
    model["hysteresis"] = hysteresis(corner, parameters)
    model["differential"] = differential_delays(corner, parameters)
    return transistor, parameters, model


def large_swing_eyes(corner, parameters):
    """Waves and eyes, ((waves, eye) of the transistors, (waves, eye) of the fitted model), on the same short
    PRBS at LARGE_SWING about VREF."""
    bits = eye.prbs7(eye.SHORT_BITS)
    return (prbs_run(corner, "transistor_prbs_large", bits, swing=LARGE_SWING),
            prbs_run(corner, "model_prbs_large", bits, parameters, swing=LARGE_SWING))


def delay_errors(transistor, model, overdrive):
    """Relative error of the model's delay at one overdrive, in %, for each edge."""
    return {edge: abs(model[edge][overdrive] / transistor[edge][overdrive] - 1) * 100 for edge in fit.EDGES}


def figures(corner, transistor, parameters, model, model_eye, typed=None):
    errors = delay_errors(transistor["delays"], model["delays"], CHECKED_OVERDRIVE)
    result = {"tpd_error_pct": max(errors.values()),
              "rise_error_pct": errors["rise"], "fall_error_pct": errors["fall"]}
    for overdrive in STEPPED_OVERDRIVES:
        if overdrive != CHECKED_OVERDRIVE:
            result[f"tpd_{round(overdrive * 1e3)}_error_pct"] = max(
                delay_errors(transistor["delays"], model["delays"], overdrive).values())
    for edge in fit.EDGES:
        for overdrive, delay in sorted(transistor["delays"][edge].items()):
            result[f"transistor_{edge}_{round(overdrive * 1e3)}mv_ns"] = delay * 1e9
        for overdrive, delay in sorted(model["delays"][edge].items()):
            result[f"model_{edge}_{round(overdrive * 1e3)}mv_ns"] = delay * 1e9
    for supply, gm in transistor["gm"].items():
        result[f"transistor_gm_{round(supply * 10)}_us"] = gm * 1e6
        result[f"model_gm_{round(supply * 10)}_us"] = model["gm"][supply] * 1e6
    result["gm_difference_pct"] = max(abs(model["gm"][supply] / gm - 1) * 100 for supply, gm in transistor["gm"].items())
    for code in HYSTERESIS_CODES:
        result[f"transistor_hys_{code}_mv"] = transistor["hysteresis"][code][0] * 1e3
        result[f"model_hys_{code}_mv"] = model["hysteresis"][code][0] * 1e3
    result["hys_width_difference_mv"] = max(abs(model["hysteresis"][code][0] - transistor["hysteresis"][code][0])
                                            for code in HYSTERESIS_CODES) * 1e3
    for edge in fit.EDGES:
        result[f"transistor_diff_{edge}_ns"] = transistor["differential"][edge] * 1e9
        result[f"model_diff_{edge}_ns"] = model["differential"][edge] * 1e9
    result["diff_tpd_error_pct"] = max(abs(model["differential"][edge] / transistor["differential"][edge] - 1) * 100
                                       for edge in fit.EDGES)
    if corner.name == "tt":
        result["default_drift_pct"] = default_drift(parameters, defaults() if typed is None else typed)
    swing = round(LARGE_SWING * 1e3)
    result[f"transistor_dj_{swing}_ui"] = transistor["swing_eye"]["dj_ui"]
    result[f"model_dj_{swing}_ui"] = model["swing_eye"]["dj_ui"]
    result[f"dj_{swing}_difference_ui"] = abs(model["swing_eye"]["dj_ui"] - transistor["swing_eye"]["dj_ui"])
    result.update({
        "transistor_offset_mv": transistor["offset"] * 1e3,
        "model_offset_mv": model["offset"] * 1e3,
        "offset_difference_mv": abs(model["offset"] - transistor["offset"]) * 1e3,
        "transistor_wake_ns": transistor["wake"] * 1e9,
        "model_wake_ns": model["wake"] * 1e9,
        "gm_nominal_us": parameters["gm_nominal"] * 1e6,
        "gm_slope_pct_per_v": parameters["gm_slope"] * 100,
        "input_offset_mv": parameters["input_offset"] * 1e3,
        "transistor_tail_ua": transistor["tail"] * 1e6,
        "tail_current_ua": parameters["tail_current"] * 1e6,
        "rise_capacitance_ff": parameters["rise_capacitance"] * 1e15,
        "fall_capacitance_ff": parameters["fall_capacitance"] * 1e15,
        "rise_time_constant_ns": parameters["rise_time_constant"] * 1e9,
        "fall_time_constant_ns": parameters["fall_time_constant"] * 1e9,
        "wake_time_constant_ns": parameters["wake_time_constant"] * 1e9,
        "hysteresis_10_mv": parameters["hysteresis_10"] * 1e3,
        "model_runs": model["runs"],
        "eye_dj_ui": model_eye["dj_ui"],
        "eye_width_ui": model_eye["width_ui"],
        "eye_height_pct": model_eye["height_v"] / corner.vdd * 100,
        "eye_errors": model_eye["errors"],
    })
    return result


# AGREEMENT TABLES

def agreement(corner, transistor, parameters, model, prbs_waves, model_eye):
    """The tables of the datasheet's plots for this corner, in its run folder."""
    name = corner.name
    extra = tuple(overdrive for overdrive in SWEPT_OVERDRIVES if overdrive not in transistor["delays"]["rise"])
    transistor_delays = delay_table(corner, extra)
    for edge in fit.EDGES:
        transistor_delays[edge].update(transistor["delays"][edge])
    model_delays = delay_table(corner, tuple(overdrive for overdrive in SWEPT_OVERDRIVES
                                            if overdrive not in model["delays"]["rise"]), parameters)
    for edge in fit.EDGES:
        model_delays[edge].update(model["delays"][edge])
    write_table(corner.folder / "overdrive.csv", ["corner", "overdrive_mv", "edge", "transistor_ns", "model_ns"],
                [[name, round(overdrive * 1e3), edge, f"{transistor_delays[edge][overdrive] * 1e9:.5g}",
                  f"{model_delays[edge][overdrive] * 1e9:.5g}"]
                 for overdrive in SWEPT_OVERDRIVES for edge in fit.EDGES])

    write_table(corner.folder / "gm.csv", ["corner", "vddio_v", "transistor_us", "model_us"],
                [[name, supply, f"{gm * 1e6:.5g}", f"{model['gm'][supply] * 1e6:.5g}"]
                 for supply, gm in transistor["gm"].items()])

    rows = []
    fall = crossings(transistor["wake_waves"]["time"], transistor["wake_waves"]["v(pd)"], corner.vdd / 2, -1)[0]
    model_waves = model["wake_waves"]
    step, moment = 0.1e-9, 0.0
    while fall + moment <= min(transistor["wake_waves"]["time"][-1], model_waves["time"][-1]):
        rows.append([name, f"{moment * 1e9:.4g}",
                     f"{value_at(transistor['wake_waves']['time'], transistor['wake_waves']['v(pd)'], fall + moment):.5g}",
                     f"{value_at(transistor['wake_waves']['time'], transistor['wake_waves']['v(out)'], fall + moment):.5g}",
                     f"{value_at(model_waves['time'], model_waves['v(out)'], fall + moment):.5g}"])
        moment += step
    write_table(corner.folder / "wake.csv", ["corner", "time_ns", "pd_v", "transistor_out_v", "model_out_v"], rows)

    waves, short_eye = prbs_run(corner, "transistor_prbs", eye.prbs7(eye.SHORT_BITS))
    eyes = [("model", EYE_SWING, prbs_waves, model_eye), ("transistor", EYE_SWING, waves, short_eye),
            ("model", LARGE_SWING, model["swing_waves"], model["swing_eye"]),
            ("transistor", LARGE_SWING, transistor["swing_waves"], transistor["swing_eye"])]
    eye_rows = []
    for source, swing, record, measured in eyes:
        folded = eye.traces(record["time"], record["v(out)"], eye.START, eye.INTERVAL, SETTLE, measured["phase_s"])
        for number, trace in enumerate(folded[:EYE_TRACES]):
            eye_rows += [[name, source, round(swing * 1e3), number, f"{position:.4f}", f"{level:.5g}"]
                         for position, level in thinned(trace)]
    write_table(corner.folder / "eye.csv", ["corner", "source", "swing_mv", "trace", "time_ui", "out_v"], eye_rows)


def thinned(trace, step=0.01):
    """The points of a trace at least step UI apart, with both ends kept."""
    kept = [trace[0]]
    for point in trace[1:-1]:
        if point[0] - kept[-1][0] >= step:
            kept.append(point)
    return kept + [trace[-1]]


def merge(runs, target):
    """Join each corner's tables under runs into one table of each name in target."""
    target.mkdir(parents=True, exist_ok=True)
    for table in ("overdrive.csv", "gm.csv", "wake.csv", "eye.csv"):
        found = sorted(runs.rglob(table))
        if not found:
            raise MeasureError(f"no {table} under {runs}")
        header, rows = None, []
        for path in found:
            with open(path, newline="") as handle:
                lines = list(csv.reader(handle))
            if not lines or (header and lines[0] != header):
                raise MeasureError(f"{path}: its header differs from the other corners'")
            header = lines[0]
            rows += lines[1:]
        write_table(target / table, header, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sawrx_meas.model")
    parser.add_argument("--agreement", action="store_true", help="also write the agreement tables of this corner")
    parser.add_argument("--merge", nargs=2, type=Path, metavar=("RUNS", "TARGET"),
                        help="join the corners' tables found under RUNS into TARGET, and simulate nothing")
    args = parser.parse_args(argv)
    try:
        if args.merge:
            merge(*args.merge)
            return 0
        corner = Corner()
        transistor, parameters, model = fit_model(corner)
        (transistor["swing_waves"], transistor["swing_eye"]), (model["swing_waves"], model["swing_eye"]) = \
            large_swing_eyes(corner, parameters)
        prbs_waves, model_eye = prbs_run(corner, "model_prbs", eye.prbs7(MODEL_BITS), parameters)
        result = figures(corner, transistor, parameters, model, model_eye)
        if args.agreement:
            agreement(corner, transistor, parameters, model, prbs_waves, model_eye)
    except MeasureError as error:
        return fail(error)
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
