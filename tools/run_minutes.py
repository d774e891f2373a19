"""Minutes of simulation by bench below a signoff run folder, from each run's own files.

Each run of a bench is one single-threaded process in its own folder (spec/BENCH/RUN/), so the span from
its first file (the deck or the command's log) to its last is its CPU time, as long as every process had a
core of its own.
"""
import sys
from collections import defaultdict
from pathlib import Path


def run_spans(root):
    """Seconds of each run folder (spec/BENCH/RUN/) anywhere below root, keyed by where its spec/ lies
    and the bench's name."""
    spans = defaultdict(list)
    for spec in sorted(p for p in Path(root).rglob("spec") if p.is_dir()):
        place = spec.parent.relative_to(root).as_posix()
        for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
            for run in sorted(p for p in bench.iterdir() if p.is_dir()):
                starts = [run / n for n in ("run.sp", "command.log.cmd") if (run / n).exists()]
                if not starts:
                    continue
                ends = [p.stat().st_mtime for p in run.iterdir() if p.is_file()]
                key = bench.name if place == "." else f"{place}/{bench.name}"
                spans[key].append(max(ends) - min(p.stat().st_mtime for p in starts))
    return spans


def main(argv):
    if len(argv) != 2:
        print("usage: python3 tools/run_minutes.py build/signoff", file=sys.stderr)
        return 2
    root = Path(argv[1])
    if not root.is_dir():
        print(f"run_minutes: no folder {root}", file=sys.stderr)
        return 1
    spans = run_spans(root)
    if not spans:
        print(f"run_minutes: no runs under {root}", file=sys.stderr)
        return 1
    total = 0.0
    for bench, runs in sorted(spans.items(), key=lambda kv: -sum(kv[1])):
        total += sum(runs)
        print(f"{bench:<28} {len(runs):>3} runs {sum(runs) / 60:7.1f} min")
    print(f"{'all':<28} {sum(len(r) for r in spans.values()):>3} runs {total / 60:7.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
