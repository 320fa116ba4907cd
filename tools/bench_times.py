#!/usr/bin/env python3
"""Prints the wall time of every bench run left by signoff run.

usage: python3 tools/bench_times.py build/signoff/NAME [signoff/NAME.toml]

With the configuration, each bench's longest run is also given as a share of its time-out.
"""
import sys
import tomllib
from pathlib import Path


def run_folders(spec):
    """Folders that hold a run's own files (a deck, a command log), one per corner and sample."""
    for log in sorted(spec.rglob("*.log.cmd")):
        yield log.parent


def wall_time(folder):
    stamps = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    return max(stamps) - min(stamps)


def time_outs(config):
    """Minutes of every bench in a signoff configuration."""
    data = tomllib.loads(Path(config).read_text())
    return {bench["name"]: float(bench["minutes"]) for bench in data.get("bench", []) if "minutes" in bench}


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    minutes = time_outs(argv[2]) if len(argv) == 3 else None
    spec = Path(argv[1]) / "spec"
    if not spec.is_dir():
        print(f"bench_times: no {spec}; signoff run left no bench runs", file=sys.stderr)
        return 1

    benches = {}
    for folder in dict.fromkeys(run_folders(spec)):
        bench = folder.relative_to(spec).parts[0]
        benches.setdefault(bench, []).append((folder.relative_to(spec), wall_time(folder)))
    if not benches:
        print(f"bench_times: no runs under {spec}", file=sys.stderr)
        return 1

    print("bench times (wall clock of each run, from its files):")
    for bench, runs in sorted(benches.items()):
        longest = max(seconds for _, seconds in runs)
        total = sum(seconds for _, seconds in runs)
        share = ""
        if minutes is not None:
            if bench not in minutes:
                print(f"bench_times: {bench} has no time-out in {argv[2]}", file=sys.stderr)
                return 1
            share = f"  {100 * longest / 60 / minutes[bench]:5.1f} % of its {minutes[bench]:g} min time-out"
        print(f"  {bench:10s} {len(runs):3d} runs  longest {longest / 60:6.1f} min  sum {total / 60:6.1f} min{share}")
        for where, seconds in runs:
            print(f"      {str(where):40s} {seconds:7.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
