#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "seq_flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "seq_flow" / "timing.tcl"
CORNERS = ("slow", "fast")
CORES = 2


class FlowError(Exception):
    pass


# REPORT PARSERS
def worst_slack(text, side):
    """Worst slack in ns from OpenSTA's report_worst_slack -max (setup) or -min (hold)."""
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
    try:
        slack = float(found[0])
    except ValueError:
        raise FlowError(f"unreadable worst slack {side}: {found[0]!r}") from None
    # OpenSTA reports about 1e30 where no path is constrained.
    if not math.isfinite(slack) or abs(slack) > 1e6:
        raise FlowError(f"worst slack {side} {found[0]} times no path")
    return slack


def worst_of(by_corner):
    if not by_corner:
        raise FlowError("no corner timed")
    return min(by_corner.values())


def flow_metrics(text):
    """A stage's metrics; ORFS may write a key twice, and both must agree."""
    def unique(pairs):
        merged = {}
        for key, value in pairs:
            if key in merged and merged[key] != value:
                raise FlowError(f"metric {key} written as {merged[key]} and {value}")
            merged[key] = value
        return merged

    try:
        return json.loads(text, object_pairs_hook=unique)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics: {error}") from None


def metric_count(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"metric {key} missing or not a count: {value!r}")
    return value


def route_violations(metrics, drc_report):
    """Detailed-route DRC markers and antenna nets; the router's own report must agree."""
    markers = metric_count(metrics, "detailedroute__route__drc_errors")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != markers:
        raise FlowError(f"route DRC report lists {listed} violations, metrics say {markers}")
    return markers + metric_count(metrics, "detailedroute__antenna__violating__nets")


def drc_items(lyrdb):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable DRC report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("DRC report has no item list")
    return len(items.findall("item"))


def power_by_corner(report):
    """Total power in W at each corner from the report_power section of ORFS's 6_finish.rpt."""
    section = re.search(r"^finish report_power\n-+\n(.*?)(?:^=+$|\Z)", report,
                        re.MULTILINE | re.DOTALL)
    if not section:
        raise FlowError("no report_power section")
    totals = {}
    corner = None
    for line in section.group(1).splitlines():
        named = re.match(r"^Corner: (\S+)\s*$", line)
        if named:
            corner = named.group(1)
            continue
        if line.startswith("Total"):
            fields = line.split()
            if corner is None or corner in totals or len(fields) < 5:
                raise FlowError(f"unexpected power line: {line!r}")
            try:
                totals[corner] = float(fields[4])
            except ValueError:
                raise FlowError(f"unreadable power line: {line!r}") from None
    if set(totals) != set(CORNERS):
        raise FlowError(f"power read at {sorted(totals)}, expected {list(CORNERS)}")
    return totals


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


# FLOW
def make(flow_home, work, targets, log, extra=()):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", *extra, *targets]
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"{' '.join(targets)} failed (exit {done.returncode}), see {log}")


def render(gds, layer_properties, png):
    import klayout.lay

    view = klayout.lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 480, 480)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sequencer through the stock OpenROAD flow")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "seq_flow")
    parser.add_argument("--png", type=Path, help="also render the routed layout to this file")
    args = parser.parse_args(argv)

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    os.environ["TMPDIR"] = "/tmp"
    work = args.work.resolve()
    if work == ROOT or work in ROOT.parents:
        print(f"seq_flow: {work} holds the project and would be emptied", file=sys.stderr)
        return 2
    stage = work / "{}" / "ihp-sg13g2" / "thoramp_seq" / "base"
    results, reports, logs = (Path(str(stage).format(name)) for name in ("results", "reports", "logs"))

    try:
        # The whole flow runs afresh, so a stale report can never be read.
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        make(flow_home, work, ["finish"], work / "flow.log")

        # TIMING AT EACH CORNER
        slacks = {"max": {}, "min": {}}
        for corner in CORNERS:
            log_stem = f"seq_timing_{corner}"
            make(flow_home, work, ["run"], work / f"{log_stem}.make.log",
                 [f"RUN_SCRIPT={TIMING_SCRIPT}", f"RUN_LOG_NAME_STEM={log_stem}", f"SEQ_CORNER={corner}"])
            timing = read(logs / f"{log_stem}.log")
            for side in slacks:
                slacks[side][corner] = worst_slack(timing, side)

        # DRC
        # Density rules are left out: they hold on the whole die after fill, not on one block.
        deck = flow_home / "platforms" / "ihp-sg13g2" / "drc" / "sg13g2_minimal.lydrc"
        lyrdb = reports / "seq_drc.lyrdb"
        with open(work / "drc.log", "w") as stream:
            done = subprocess.run(["klayout", "-b", "-zz", "-rd", f"in_gds={results / '6_final.gds'}",
                                   "-rd", f"report_file={lyrdb}", "-rd", "densityRules=false",
                                   "-r", str(deck)], stdout=stream, stderr=subprocess.STDOUT)
        if done.returncode:
            raise FlowError(f"KLayout DRC failed (exit {done.returncode}), see {work / 'drc.log'}")
        violations = route_violations(flow_metrics(read(logs / "5_2_route.json")),
                                      read(reports / "5_route_drc.rpt"))
        violations += drc_items(read(lyrdb))

        power = power_by_corner(read(reports / "6_finish.rpt"))

        if args.png:
            render(results / "6_final.gds", flow_home / "platforms" / "ihp-sg13g2" / "sg13g2.lyp", args.png)
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner}: setup {slacks['max'][corner]:.4f} ns, hold {slacks['min'][corner]:.4f} ns, "
              f"power {power[corner] * 1e6:.2f} uW", file=sys.stderr)

    # The flow has no typical corner, so the worse of its two estimates stands for the block.
    print(f"setup_slack_ns = {worst_of(slacks['max']):.4f}")
    print(f"hold_slack_ns = {worst_of(slacks['min']):.4f}")
    print(f"drc_violations = {violations}")
    print(f"power_uw = {max(power.values()) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
