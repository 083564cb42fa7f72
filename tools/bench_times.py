#!/usr/bin/env python3
"""Run time of each bench at each corner in the folders of a signoff run, as a reStructuredText table."""

import re
import subprocess
import sys
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = *(.*?) *$", re.M)
SAMPLE = re.compile(r"^(?P<point>.+)_sample_(?P<seed>\d+)$")
LOGS = ("run.log", "command.log", "post.log")


class TimesError(Exception):
    pass


def file_times(paths):
    """{path: (created, changed)} in seconds, from one call of GNU stat."""
    try:
        done = subprocess.run(["stat", "-c", "%.9W %.9Y", *map(str, paths)], capture_output=True, text=True)
    except OSError as error:
        raise TimesError(f"cannot run stat: {error}") from None
    lines = done.stdout.splitlines()
    if done.returncode != 0 or len(lines) != len(paths):
        raise TimesError(f"stat could not read the logs' times: {done.stderr.strip()}")
    times = {}
    for path, line in zip(paths, lines):
        try:
            created, changed = (float(word) for word in line.split())
        except ValueError:
            raise TimesError(f"stat gave {line!r} for {path}") from None
        if created <= 0:
            raise TimesError(f"the file system keeps no creation time for {path}")
        times[path] = (created, changed)
    return times


def run_seconds(folder):
    """ngspice's own elapsed time where the log has it. Otherwise the time from the creation of the
    run's log to the last change of its logs, post script included, which holds only in the folder
    that signoff wrote (a copy gets new creation times)."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    own = [log for log in logs if log.name != "post.log"]
    if not own:
        raise TimesError(f"{folder} holds no run.log or command.log")
    text = own[0].read_text(errors="replace")
    found = ELAPSED.findall(text)
    if found:
        try:
            seconds = float(found[-1])
        except ValueError:
            raise TimesError(f"{own[0]} gives its elapsed time as {found[-1]!r}") from None
        if not seconds >= 0:
            raise TimesError(f"{own[0]} gives its elapsed time as {found[-1]!r}")
        return seconds
    times = file_times(logs)
    start = times[own[0]][0]
    end = max(changed for _, changed in times.values())
    if end < start:
        raise TimesError(f"{own[0]} last changed before it was made, so {folder} is a copy; its time cannot be read")
    return end - start


def spec_folders(run):
    """(label, spec folder) of the run itself and of each planted fault's run."""
    found = []
    if (run / "spec").is_dir():
        found.append(("", run / "spec"))
    for spec in sorted(run.glob("faults/*/run/spec")):
        found.append((f", fault {spec.parent.parent.name}", spec))
    return found


def collect(run):
    """{bench label: {point: seconds}}, and {bench label: [sample count, seconds]}."""
    run = Path(run)
    if not run.is_dir():
        raise TimesError(f"no run folder {run}")
    nominal, samples = {}, {}
    for label, spec in spec_folders(run):
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            name = bench.name + label
            for point in sorted(path for path in bench.iterdir() if path.is_dir()):
                seconds = run_seconds(point)
                if SAMPLE.match(point.name):
                    total = samples.setdefault(name, [0, 0.0])
                    total[0] += 1
                    total[1] += seconds
                else:
                    nominal.setdefault(name, {})[point.name] = seconds
    if not nominal and not samples:
        raise TimesError(f"{run} holds no bench runs under spec/")
    return nominal, samples


def table(nominal, samples):
    points = sorted({point for times in nominal.values() for point in times}, key=lambda point: (point != "tt", point))
    names = sorted(set(nominal) | set(samples),
                   key=lambda name: (-sum(nominal.get(name, {}).values()) - samples.get(name, [0, 0])[1], name))
    header = ["Bench", *points, "Samples (runs)", "Total"]
    rows = []
    for name in names:
        times = nominal.get(name, {})
        count, summed = samples.get(name, [0, 0.0])
        cells = [f"{times[point]:.0f}" if point in times else "" for point in points]
        rows.append([name, *cells, f"{summed:.0f} ({count})" if count else "", f"{sum(times.values()) + summed:.0f}"])
    count = sum(count for count, _ in samples.values())
    summed = sum(summed for _, summed in samples.values())
    every = sum(sum(times.values()) for times in nominal.values()) + summed
    rows.append(["All benches", *[f"{sum(times.get(point, 0) for times in nominal.values()):.0f}" for point in points],
                 f"{summed:.0f} ({count})" if count else "", f"{every:.0f}"])

    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, rows[:-1]), rule, line(rows[-1]), rule]) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        text = table(*collect(argv[1]))
    except TimesError as error:
        print(f"bench_times.py: error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
