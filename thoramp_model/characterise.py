"""Parameters of the column model from short block simulations at one corner.

Run inside a signoff command bench as `python3 -m thoramp_model.characterise OUTFILE`.
It includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in the decks of model/
(core_ac.sp, hold.sp, comparator.sp, ramp.sp) and in the noise bench
(benches/noise.sp, unless --no-noise), runs them in $SIGNOFF_DIR with
ngspice on one thread, and writes OUTFILE for the corner. A second file,
OUTFILE with '_mismatch' before its suffix, carries the same parameters with
the ladder taps of one fixed-seed mismatch draw of the ramp generator, for
calibration. Every run and every measurement must succeed, or it exits non-zero.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import params as params_format
from .measure import MeasurementError, crossing, read_columns, settle_error, value_at

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
LSB = 1.0 / 1024
VRST = 1.5
VRT = 1.5
INPUT_LSB = 500.5                        # threshold of the comparator decks, mid-scale
EDGE = 1e-9
# A guard against a run that never ends, not a measure of speed: the noise deck
# takes about 9 minutes at ss_cold alone and ran past 15 on a loaded machine.
# The bench's minutes in signoff/thoramp.toml bound the whole characterisation.
RUN_SECONDS = 2400
MISMATCH_SEED = 7
NOISE_DECK = ROOT / "benches" / "noise.sp"
KIT_NOISE_CHECKS = ["rppd_ktc_ratio", "switch_ktc_ratio"]
KIT_NOISE_TOLERANCE = 0.1
BOLTZMANN = 1.380649e-23
# Trial steps past the located thresholds. A fast sweep reads late, so the true
# overdrive is larger; trials that land short are dropped, and three must remain.
COARSE_TRIALS_LSB = [0.5, 1.5, 3.5, 7.5, 15.5]
FINE_TRIALS_LSB = [-2.5, -1.5, -0.5, 1, 3]
LEAST_TRIALS = 3
HOLD_LEVELS = [0.55, 1.0, 1.45]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
"""
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no data."""


# STAIRCASES

class Staircase:
    """A piecewise-linear source: levels held, stepped with 1 ns edges, or ramped."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def time(self):
        return self.points[-1][0]

    @property
    def level(self):
        return self.points[-1][1]

    def hold(self, until):
        if until < self.time:
            raise ValueError(f"hold until {until} is before {self.time}")
        self.points.append((until, self.level))
        return self

    def step(self, level, at):
        """Step at 'at' (edge from at to at + 1 ns); returns the middle of the edge."""
        self.hold(at)
        self.points.append((at + EDGE, level))
        return at + EDGE / 2

    def ramp(self, level, until):
        self.points.append((until, level))
        return self

    def pwl(self):
        return " ".join(f"{t * 1e9:.4f}n {v:.7f}" for t, v in self.points)


def switch(vdd, closed_intervals):
    """A switch control that is high over each (start, stop), with 0.2 ns edges."""
    points = []
    for start, stop in closed_intervals:
        if start <= 0.0:
            points += [(0.0, vdd)]
        else:
            points += [(start, 0.0), (start + 0.2e-9, vdd)]
        points += [(stop, vdd), (stop + 0.2e-9, 0.0)]
    if not points or points[0][0] > 0.0:
        points.insert(0, (0.0, 0.0))
    return " ".join(f"{t * 1e9:.4f}n {v:.4f}" for t, v in points)


# RUNS

def subcircuits(text):
    """Each subcircuit of a netlist by lower-case name, with the lower-case words of its body."""
    found, name = {}, None
    for line in text.splitlines():
        fields = line.lower().split()
        if fields[:1] == [".subckt"] and len(fields) > 1:
            name = fields[1]
            found[name] = set()
        elif fields[:1] == [".ends"]:
            name = None
        elif name is not None and fields and not fields[0].startswith("*"):
            found[name].update(fields)
    return found


def flattened(path, cells, depth=0):
    """A deck's lines with its includes written in, relative to each file's folder, except
    the files whose every subcircuit the netlist already carries (and their own includes)."""
    if depth > 8:
        raise SimulationError(f"includes nest too deep at {path}")
    if not path.is_file():
        raise SimulationError(f"no file {path} to include")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.I)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1)).resolve()
        own = set(subcircuits(target.read_text())) if target.is_file() else set()
        if own and own <= cells:
            continue
        lines.extend(flattened(target, cells, depth + 1))
    return lines


def probes(text, netlist_cells):
    """Inner-net probes (xdut.xout.x) of cells that the netlist carries flat, as the
    extraction names them (xdut.xout_x)."""
    instances = {}
    for line in re.sub(r"\n\s*\+", " ", text).splitlines():
        fields = [field for field in line.lower().split() if "=" not in field]
        if len(fields) > 2 and fields[0].startswith("x") and fields[-1] in netlist_cells:
            instances[fields[0]] = fields[-1]

    def renamed(match):
        instance, path = match.group(1).lower(), match.group(2).lower()
        flat = path.replace(".", "_")
        if instance in instances and flat in netlist_cells[instances[instance]]:
            return f"{match.group(1)}.{flat}"
        return match.group(0)
    return re.sub(r"\b(x\w+)\.(\w+(?:\.\w+)+)\b", renamed, text, flags=re.I)


class Runner:
    """Runs decks with the corner's header and netlist in one folder."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.netlist_cells = subcircuits(self.netlist.read_text())
        self.vdd = vdd
        self.cpu_seconds = 0.0
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        osdi = "".join(f"osdi {pdk / 'osdi' / name}\n" for name in OSDI)
        (self.folder / ".spiceinit").write_text(SPICEINIT + osdi)

    def run(self, deck, name, replace=None, header=None):
        """Run a deck of model/ (by name) or any deck (by path), with its includes written
        in and the netlist's cells left to the netlist."""
        path = MODEL / deck if isinstance(deck, str) else Path(deck)
        lines = flattened(path, set(self.netlist_cells))
        body = probes("\n".join(lines[1:]), self.netlist_cells)
        for key, value in (replace or {}).items():
            body = body.replace(f"@{key}@", value)
        missing = sorted(set(re.findall(r"@([A-Z_]+)@", body)))
        if missing:
            raise SimulationError(f"{deck}: no value for {', '.join(missing)}")
        text = "\n".join([lines[0], f".include {header or self.header}", f".include {self.netlist}",
                          body, ""])
        # no data file of an earlier run may stand in for this one's
        for data_file in re.findall(r"^\s*wrdata\s+(\S+)", body, re.M):
            (self.folder / data_file).unlink(missing_ok=True)
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        log = self.folder / f"{name}.log"
        started = time.process_time()
        children = os.times()
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True,
                                    text=True, timeout=RUN_SECONDS)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{name}: ngspice ran past {RUN_SECONDS} s") from error
        after = os.times()
        self.cpu_seconds += (after.children_user - children.children_user
                             + after.children_system - children.children_system)
        self.cpu_seconds += time.process_time() - started
        log.write_text(result.stdout + result.stderr)
        errors = [line for line in (result.stdout + result.stderr).splitlines()
                  if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line
                  or "Timestep too small" in line or "timestep too small" in line]
        if result.returncode != 0 or errors:
            raise SimulationError(f"{name}: ngspice failed ({result.returncode}): "
                                  + "; ".join(errors[:5]) + f" (log {log})")
        return result.stdout

    def data(self, file_name):
        path = self.folder / file_name
        if not path.is_file():
            raise SimulationError(f"no {file_name} in {self.folder}")
        return read_columns(path.read_text(), file_name)


def printed(output, name):
    """A value printed by ngspice as 'name = number', exactly once."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise MeasurementError(f"{name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError as error:
        raise MeasurementError(f"{name} is not a number: {found[0]!r}") from error


# COLUMN CORE

def capacitances(runner):
    """alpha, beta, the totals of P1 and P2, and the fine-phase correlation of the chain."""
    output = runner.run("core_ac.sp", "core_ac", {"VDD": f"{runner.vdd:.4f}"})
    values = {name: printed(output, name) for name in ("alpha", "beta", "c_p1", "c_p2", "fine_correlation")}
    if not (0.5 < values["alpha"] <= 1.0 and 0.5 < values["beta"] <= 1.0):
        raise MeasurementError(f"alpha {values['alpha']} or beta {values['beta']} out of range")
    if not (1e-13 < values["c_p1"] < 2e-12 and 1e-13 < values["c_p2"] < 2e-12):
        raise MeasurementError(f"c_p1 {values['c_p1']} or c_p2 {values['c_p2']} out of range")
    return values


def hold_table(runner):
    """P2 after the hold against the line level with S_H opening late (the table), and the
    extra shift when S_H opens with S_C, at mid-scale."""
    cases = [(level, False) for level in HOLD_LEVELS] + [(1.0, True)]
    period = 350e-9
    line = Staircase(HOLD_LEVELS[0])
    s_r, s_c, s_h_open, starts = [], [], [], []
    for index, (level, early) in enumerate(cases):
        start = 50e-9 + period * index
        line.step(level, start - 30e-9)
        s_r.append((start, start + 50e-9))
        s_c.append((start, start + 100e-9))
        s_h_open.append((start + (100e-9 if early else 130e-9), start + 250e-9))
        line.step(0.5, start + 150e-9)
        starts.append(start)
    end = 50e-9 + period * len(cases)
    line.hold(end)
    s_h = [(previous[1], following[0]) for previous, following in
           zip([(0.0, 0.0)] + s_h_open, s_h_open + [(end, end)])]
    runner.run("hold.sp", "hold", {
        "COARSE": line.pwl(), "S_R": switch(runner.vdd, s_r), "S_C": switch(runner.vdd, s_c),
        "S_H": switch(runner.vdd, s_h), "END": f"{end * 1e9:.1f}n"})
    data = runner.data("hold.dat")
    late, early_shift = [], None
    for (level, early), start in zip(cases, starts):
        before = value_at(data, "v(vrc)", start + 95e-9)
        shift = value_at(data, "v(xdut.p2)", start + 300e-9) - before
        if early:
            late_shift = dict(late)[min(dict(late), key=lambda held: abs(held - before))]
            early_shift = shift - late_shift
        else:
            late.append((before, shift))
    return {"hold": sorted(late), "sh_early_shift": early_shift}


def comparator_sources(threshold, coarse_trip, fine_return, beta, trials):
    """Line staircases for a locating run (trials False) or the measuring run.

    threshold: ideal P2 threshold. coarse_trip, fine_return: the line levels
    (vrc_tap, vrf_tap) where the locating run saw the comparator change.
    Returns the two staircases, the hold time, the end time and the events.
    The locating run sweeps four times as fast as the measuring run.
    """
    fine_lsb = LSB / beta
    coarse = Staircase(VRT)
    fine = Staircase(1.0)
    events = {"coarse_trials": [], "fine_trials": []}
    coarse.step(threshold + 16 * LSB, 800e-9)
    if not trials:
        coarse.step(threshold + 4 * LSB, 900e-9)
        events["coarse_sweep"] = (900e-9, 1100e-9)
        coarse.ramp(threshold - 4 * LSB, 1100e-9)
    else:
        center = coarse_trip
        coarse.step(center + 2 * LSB, 900e-9)
        events["coarse_sweep"] = (900e-9, 1300e-9)
        coarse.ramp(center - 3 * LSB, 1300e-9)
        at = 1300e-9
        for overdrive in COARSE_TRIALS_LSB:
            coarse.step(center + 16 * LSB, at)
            edge = coarse.step(center - overdrive * LSB, at + 100e-9)
            events["coarse_trials"].append((edge, at + 200e-9))
            at += 200e-9
        coarse.hold(at)
    hold_at = coarse.time + 50e-9
    coarse.step(threshold - 8 * LSB, coarse.time + 1e-9)
    coarse.step(0.5, hold_at + 100e-9)
    events["hold"] = hold_at
    start = hold_at + 150e-9
    if not trials:
        fine.step(1.0, start)
        events["fine_sweep"] = (start, start + 600e-9)
        fine.ramp(1.0 + 24 * fine_lsb, start + 600e-9)
        end = start + 700e-9
    else:
        center = fine_return
        fine.step(center - 4 * fine_lsb, start)
        events["fine_sweep"] = (start + 100e-9, start + 900e-9)
        fine.hold(start + 100e-9)
        fine.ramp(center + 2 * fine_lsb, start + 900e-9)
        at = start + 900e-9
        for overdrive in FINE_TRIALS_LSB:
            fine.step(center - 8 * fine_lsb, at)
            edge = fine.step(center + overdrive * fine_lsb, at + 200e-9)
            events["fine_trials"].append((edge, at + 600e-9))
            at += 600e-9
        end = at
    fine.hold(end)
    coarse.hold(end)
    return coarse, fine, hold_at, end, events


def sweep_threshold(data, edge, start, stop, level):
    """P2 where the comparator output crossed level in a sweep, and P2's rate there (V/s)."""
    at = crossing(data, "v(comp)", level, edge, start, stop)
    p2 = value_at(data, "v(xdut.p2)", at)
    rate = (p2 - value_at(data, "v(xdut.p2)", at - 20e-9)) / 20e-9
    return at, p2, rate


def rate_free(fast, slow):
    """The threshold that a sweep at zero rate would show, from a fast and a slow sweep.

    Each sweep reads late by its rate times the chain's delay; the two points
    are extrapolated in a line to zero rate. fast and slow are (p2, rate).
    """
    (p2_fast, rate_fast), (p2_slow, rate_slow) = fast, slow
    if rate_fast == rate_slow or rate_fast * rate_slow <= 0 or abs(rate_fast) < abs(rate_slow):
        raise MeasurementError(f"sweep rates {rate_fast:.3g} and {rate_slow:.3g} V/s cannot be extrapolated")
    return p2_slow - rate_slow * (p2_fast - p2_slow) / (rate_fast - rate_slow)


def trials_table(data, trials, edge, level, threshold, sign):
    """(overdrive, delay in ns) of each trial that lands past the threshold and decides
    in its window, in rising overdrive; fewer than LEAST_TRIALS fails."""
    table = []
    for start, stop in trials:
        overdrive = sign * (value_at(data, "v(xdut.p2)", stop - 5e-9) - threshold)
        if overdrive <= 0:
            continue
        try:
            table.append((overdrive, (crossing(data, "v(comp)", level, edge, start, stop) - start) * 1e9))
        except MeasurementError:
            continue
    table.sort()
    if len(table) < LEAST_TRIALS:
        raise MeasurementError(f"{len(table)} of {len(trials)} {edge} trials decided: {table}")
    if any(b[1] > a[1] for a, b in zip(table, table[1:])):
        raise MeasurementError(f"{edge} delay does not fall with overdrive: {table}")
    return table


def comparator(runner, beta):
    """Thresholds (as offsets at P2) and delay tables of both phases."""
    signal = VRST - INPUT_LSB * LSB
    threshold = VRT - INPUT_LSB * LSB
    level = runner.vdd / 2
    found, sweeps = {}, {}
    for name, trials in (("comparator_locate", False), ("comparator", True)):
        coarse, fine, hold_at, end, events = comparator_sources(
            threshold, found.get("coarse_trip"), found.get("fine_return"), beta, trials)
        runner.run("comparator.sp", name, {
            "PARAMS": f"vrst={VRST} vrt={VRT} vsig={signal:.7f} t_hold={hold_at * 1e9:.1f}n",
            "COARSE": coarse.pwl(), "FINE": fine.pwl(), "END": f"{end * 1e9:.1f}n"})
        data = runner.data("comparator.dat")

        # the threshold at P2: P2 as S_C holds vrt at the reset sample, less the input
        reference = value_at(data, "v(xdut.p2)", 370e-9) - (VRST - signal)
        start, stop = events["coarse_sweep"]
        at, p2, rate = sweep_threshold(data, "rise", start, stop + 50e-9, level)
        found["coarse_trip"] = value_at(data, "v(vrc_tap)", at)
        sweeps.setdefault("coarse", []).append((p2, rate))
        start, stop = events["fine_sweep"]
        at, p2, rate = sweep_threshold(data, "fall", start, stop + 150e-9, level)
        found["fine_return"] = value_at(data, "v(vrf_tap)", at)
        sweeps.setdefault("fine", []).append((p2, rate))
    coarse_p2 = rate_free(*sweeps["coarse"])
    fine_p2 = rate_free(*sweeps["fine"])

    trip = trials_table(data, events["coarse_trials"], "rise", level, coarse_p2, -1)
    back = trials_table(data, events["fine_trials"], "fall", level, fine_p2, 1)
    return {"offset_coarse": coarse_p2 - reference, "offset_fine": fine_p2 - reference,
            "trip": sorted(trip), "return": sorted(back)}


# RAMP GENERATOR

def ladder_nodes():
    coarse = ["v(vrt)"] + [f"v(xlad.ct{k})" for k in range(1, 32)] + ["v(vrb)"]
    fine = [f"v(xlad.ft{t})" for t in range(64)]
    return coarse, fine


def ramp(runner, header=None, step=True):
    """Coarse taps at vrc and fine taps at vrf for every ftrim code, and the coarse settling."""
    coarse_nodes, fine_nodes = ladder_nodes()
    step_lines = "tran 0.1n 100n\nwrdata ramp_step.dat v(vrc) v(vinc_src)" if step else ""
    runner.run("ramp.sp", "ramp" if step else "ramp_mismatch",
               {"NODES": " ".join(coarse_nodes + fine_nodes), "STEP": step_lines}, header=header)
    ladder = runner.data("ramp_ladder.dat")
    coarse_buffer = runner.data("ramp_coarse_buffer.dat")
    fine_buffer = runner.data("ramp_fine_buffer.dat")
    if len(ladder["time"]) != 32:
        raise MeasurementError(f"{len(ladder['time'])} ftrim points, 32 expected")

    # taps at the lines through each buffer's DC transfer (its sweep is the scale);
    # the coarse string at mid-trim
    coarse = [value_at(coarse_buffer, "v(vrc)", ladder[node][16]) for node in coarse_nodes]
    fine = [[value_at(fine_buffer, "v(vrf)", ladder[node][code]) for node in fine_nodes]
            for code in range(32)]
    result = {"coarse_tap": coarse, "fine_tap": fine}
    if step:
        line = runner.data("ramp_step.dat")
        result["coarse_settle"] = settle_error(line, "v(vrc)", before=10e-9, decision=35e-9,
                                               final=99e-9)
    return result


# NOISE

def noise_terms(runner):
    """Every sampled term of the noise bench at this corner, in uV rms at P2, and its total."""
    output = runner.run(NOISE_DECK, "noise")
    values = {name: printed(output, name) for name in params_format.NOISE_TERMS + ["input_noise_uv"]}
    for name in KIT_NOISE_CHECKS:
        ratio = printed(output, name)
        if abs(ratio - 1.0) > KIT_NOISE_TOLERANCE:
            raise MeasurementError(f"{name} {ratio:.3f}: the kit's noise models do not give kT/C")
    return values


def ktc_agreement(core, terms, temperature):
    """kT/C of P1 (two openings) and of P2 from core_ac's totals, against the noise bench's
    ktc_cs_uv and ktc_p2_uv, in uV at P2."""
    kt = BOLTZMANN * (temperature + 273.15)
    from_core = {"ktc_cs_uv": math.sqrt(2 * kt / core["c_p1"]) / core["alpha"] * 1e6,
                 "ktc_p2_uv": math.sqrt(kt / core["c_p2"]) * 1e6}
    return {name: (value, terms[name]) for name, value in from_core.items()}


# HEADER FOR MISMATCH

def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"(\.lib\s+\S*corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+)\s*$", line)
        if match and not match.group(3).endswith("_mismatch"):
            line = f"{match.group(1)}{match.group(3)}_mismatch"
        if re.match(r"\.option\s+seed\s*=", line):
            continue
        lines.append(line)
    if not any(line.endswith("_mismatch") for line in lines):
        raise MeasurementError("no model section in the header takes mismatch")
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


# MAIN

def characterise(folder, header, netlist, vdd, temperature, noise=True):
    """Parameters of the corner, the same with the mismatched ladder, and the CPU seconds.
    With noise, the noise bench's terms too, and the notes of its kT/C check."""
    runner = Runner(folder, header, netlist, vdd)
    core = capacitances(runner)
    values = {"alpha": core["alpha"], "beta": core["beta"]}
    values.update(hold_table(runner))
    values.update(comparator(runner, values["beta"]))
    values.update(ramp(runner))
    notes = []
    if noise:
        values.update(noise_terms(runner))
        values["fine_correlation"] = core["fine_correlation"]
        for name, (from_core, bench) in ktc_agreement(core, values, temperature).items():
            notes.append(f"{name}: {from_core:.1f} uV from core_ac's totals, {bench:.1f} uV from the noise bench")
    mismatch_path = Path(folder) / "header_mismatch.spice"
    mismatch_path.write_text(mismatch_header(Path(header).read_text(), MISMATCH_SEED))
    mismatched = ramp(runner, header=mismatch_path, step=False)
    return values, {**values, **mismatched}, runner.cpu_seconds, notes


def mismatch_name(path):
    path = Path(path)
    return path.with_name(f"{path.stem}_mismatch{path.suffix}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    parser.add_argument("--no-noise", action="store_true",
                        help="leave out the noise bench, for conversions with the noise off")
    options = parser.parse_args(arguments)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"characterise: signoff's environment is incomplete: {error}", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    decks = "model/*.sp" if options.no_noise else "model/*.sp and benches/noise.sp"
    try:
        values, mismatched, cpu, notes = characterise(folder, header, netlist, vdd, temperature,
                                                      noise=not options.no_noise)
        note = "\n".join([f"corner {corner} at {temperature:g} C, from {decks} on the netlist of "
                          f"{netlist.name}"] + notes)
        for line in notes:
            print(f"characterise: {line}", file=sys.stderr)
        params_format.write(options.output, values, note)
        params_format.write(mismatch_name(options.output), mismatched,
                            note + f"\nladder taps of mismatch seed {MISMATCH_SEED}")
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterise: {corner} written to {options.output} in {cpu:.1f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
