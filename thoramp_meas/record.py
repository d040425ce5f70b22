"""Short Markdown record of one bench run made outside CI by signoff sim.

    python3 -m thoramp_meas.record --title T --bench B --corner C --run DIR
        --commit REV [--cpu FILE] [--log FILE] --out doc/records/NAME.md

The record lists what ran, every conversion line and every printed figure. A
run that gave no figure is recorded as failed, and the script exits with 1
after writing it.
"""

import argparse
import os
import re
import sys

# judged figures print as "name = number"; ngspice pads its own meas lines
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
FAILURE = re.compile(r"ngspice:|exited with|not measured|\bERROR\b|\bError:")
NETLISTS = re.compile(r"^Not a sign-off\.\s*(.*?)(;\s*runs in .*)?$")
NOTE = re.compile(r"^(warm-up|judged|late|early|over|99|conversion|placement|probe|vcm1).*", re.IGNORECASE)


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError:
        return []


def parse(lines):
    """Figures printed as name = number, and the conversion and probe lines, in order."""
    figures, notes = {}, []
    for line in lines:
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
        elif NOTE.match(line.strip()) and ("LSB" in line or "mV" in line):
            notes.append(line.strip())
    return figures, notes


def cpu_minutes(path):
    """User plus system seconds from /usr/bin/time -f '%U %S', in minutes."""
    fields = " ".join(read_lines(path)).split()
    try:
        return (float(fields[-2]) + float(fields[-1])) / 60.0
    except (IndexError, ValueError):
        return None


def netlists(log_lines):
    """What signoff sim says it simulated as schematic; the other cells are extracted layouts."""
    for line in log_lines:
        match = NETLISTS.match(line.strip())
        if match and match.group(1):
            return match.group(1).rstrip(".") + "; every other cell as its extracted layout."
    return "Netlists not stated by the run."


def render(title, bench, corner, commit, figures, notes, cpu, failure, simulated):
    lines = [f"# {title}", ""]
    lines.append(f"Bench `benches/{bench}.sp` at {corner}, run by `signoff sim` outside CI at "
                 f"commit {commit}. {simulated}")
    if cpu is not None:
        lines.append(f"CPU time {cpu:.1f} minutes.")
    lines.append("")
    if failure:
        lines += ["## Result", "", f"The run failed: {failure}", ""]
    if notes:
        lines += ["## Conversions", ""] + [f"- {note}" for note in notes] + [""]
    if figures:
        lines += ["## Figures", "", "| Figure | Value |", "|---|---|"]
        lines += [f"| {bench}.{name} | {value:.6g} |" for name, value in figures.items()]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--title", required=True)
    parser.add_argument("--bench", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True, help="the --out folder of signoff sim")
    parser.add_argument("--commit", required=True, help="the commit whose circuit was run")
    parser.add_argument("--cpu", help="output of /usr/bin/time -f '%%U %%S'")
    parser.add_argument("--log", help="what signoff sim printed")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    folder = os.path.join(args.run, "spec", args.bench, args.corner)
    lines = read_lines(os.path.join(folder, "run.log")) + read_lines(os.path.join(folder, "post.log"))
    figures, notes = parse(lines)
    failure = None
    log_lines = read_lines(args.log) if args.log else []
    printed = [line for line in log_lines if FAILURE.search(line)]
    if printed:
        failure = printed[0].strip()
    elif not lines:
        failure = f"no log in {folder}"
    elif not figures:
        failure = "the run printed no figure"
    if not args.commit.strip():
        failure = failure or "no commit named"
    text = render(args.title, args.bench, args.corner, args.commit.strip(), figures, notes,
                  cpu_minutes(args.cpu) if args.cpu else None, failure, netlists(log_lines))
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    if failure:
        print(f"record {args.out}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
