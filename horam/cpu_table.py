"""CPU table of the sign-off runs in build/signoff, by configuration and bench."""
import json
import subprocess
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(log):
    """Wall time of one simulation run: its log's creation to its last write."""
    born, written = (int(field) for field in subprocess.run(
        ["stat", "-c", "%W %Y", str(log)], check=True, capture_output=True, text=True).stdout.split())
    if born == 0:
        raise SystemExit(f"cpu_table: error: the file system gives no creation time for {log}")
    return written - born


def table(root):
    rows = []
    for config in sorted(path for path in Path(root).iterdir() if (path / "report.json").exists()):
        report = json.loads((config / "report.json").read_text())

        # simulation runs, one folder each under spec/BENCH/
        benches = defaultdict(list)
        # a deck's run writes run.log, a command bench's run command.log
        for log in sorted((config / "spec").glob("*/*/run.log")) + sorted((config / "spec").glob("*/*/command.log")):
            benches[log.parent.parent.name].append(run_seconds(log))
        for bench, seconds in sorted(benches.items()):
            rows.append((config.name, bench, len(seconds), min(seconds), max(seconds), sum(seconds)))

        # layout checks and planted faults, as signoff times them
        for check in ("drc", "lvs", "pex", "lef", "faults"):
            seconds = report["checks"].get(check, {}).get("seconds", 0.0)
            if seconds:
                rows.append((config.name, check, 1, seconds, seconds, seconds))
    return rows


def main():
    root = sys.argv[1] if len(sys.argv) > 1 else "build/signoff"
    rows = table(root)
    if not rows:
        print(f"cpu_table: error: no sign-off report under {root}")
        sys.exit(1)
    print("| Configuration | Bench or check | Runs | Wall a run (min) | CPU in all (min) |")
    print("|---|---|---|---|---|")
    for config, bench, runs, shortest, longest, total in rows:
        spread = f"{shortest / 60:.1f}" if runs == 1 else f"{shortest / 60:.1f} to {longest / 60:.1f}"
        print(f"| {config} | {bench} | {runs} | {spread} | {total / 60:.1f} |")
    print(f"| all | | {sum(row[2] for row in rows)} | | {sum(row[5] for row in rows) / 60:.1f} |")


if __name__ == "__main__":
    main()
