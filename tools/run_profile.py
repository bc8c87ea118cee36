# ----------------------------------------------------------------------------
# run_profile.py   simulation time of the last signoff runs
# ----------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path


def run_seconds(folder):
    """Span of one run folder, from its first file written to its last."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise ValueError("%s holds no files" % folder)
    return max(times) - min(times)


def bench_runs(spec):
    """Seconds of every run under a spec folder, by bench."""
    benches = {}
    if not spec.is_dir():
        return benches
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if runs:
            benches[bench.name] = runs
    return benches


def report(folder):
    path = folder / "report.json"
    try:
        data = json.loads(path.read_text())
        return data["verdict"], data["checks"]
    except (OSError, ValueError, KeyError) as error:
        raise ValueError("cannot read %s: %s" % (path, error)) from error


def minutes(seconds):
    return seconds / 60


def configuration(folder):
    """Lines of the profile of one configuration's run."""
    verdict, checks = report(folder)
    lines = ["%s: %s" % (folder.name, verdict), ""]

    # checks
    lines.append("  %-22s %10s" % ("check", "minutes"))
    for name, check in sorted(checks.items(), key=lambda item: -item[1].get("seconds", 0)):
        lines.append("  %-22s %10.1f" % (name, minutes(check.get("seconds", 0))))
    lines.append("")

    # spec runs
    benches = bench_runs(folder / "spec")
    if benches:
        lines.append("  %-22s %6s %14s %14s" % ("bench", "runs", "core-minutes", "longest, min"))
        for name, runs in sorted(benches.items(), key=lambda item: -sum(item[1])):
            lines.append("  %-22s %6d %14.1f %14.1f" % (name, len(runs), minutes(sum(runs)), minutes(max(runs))))
        total = sum(sum(runs) for runs in benches.values())
        lines.append("  %-22s %6d %14.1f" % ("spec runs in all", sum(len(runs) for runs in benches.values()),
                                            minutes(total)))
        lines.append("")

    # faults, each a run of its own in a copy of the project
    faults = sorted(path for path in (folder / "faults").glob("*") if path.is_dir())
    if faults:
        caught = {item["name"]: item for item in checks.get("faults", {}).get("items", [])}
        lines.append("  %-30s %8s %14s %6s  %s" % ("fault", "minutes", "core-minutes", "runs", "verdict"))
        for fault in faults:
            reruns = bench_runs(fault / "run" / "spec")
            item = caught.get(fault.name, {})
            lines.append("  %-30s %8.1f %14.1f %6d  %s" % (
                fault.name, minutes(run_seconds(fault)), minutes(sum(sum(runs) for runs in reruns.values())),
                sum(len(runs) for runs in reruns.values()), item.get("status", "not in the report")))
        lines.append("")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Simulation time of the last signoff run of each configuration.")
    parser.add_argument("folder", nargs="?", default="build/signoff", help="signoff's log folder")
    parser.add_argument("names", nargs="*", help="configurations, all of them by default")
    arguments = parser.parse_args()

    root = Path(arguments.folder)
    folders = [root / name for name in arguments.names] or sorted(path.parent for path in root.glob("*/report.json"))
    if not folders:
        sys.exit("profile: no signoff run under %s" % root)
    try:
        lines = [line for folder in folders for line in configuration(folder)]
    except ValueError as error:
        sys.exit("profile: %s" % error)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
