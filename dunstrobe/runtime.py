import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

# CPU minutes a run, from the plan's CPU table by bench
BUDGET_MINUTES = {"lane": 8, "model": 3, "cal": 2, "dcdl": 2, "divider": 0.5, "logic": 3, "mismatch": 8,
                  "tests": 3}
# benches that are another command of a bench in the table, with that bench's line
LINE_OF = {"dcdl_fine": "dcdl"}
TODAY_MINUTES = 124
WHOLE_MINUTES = 146
DEFAULT_TIMEOUT_MINUTES = 30
CPU_FIGURE = re.compile(r"^cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class RuntimeTableError(ValueError):
    pass


def budget_of(bench):
    """CPU minutes a run of the bench, or None for a bench that the table lacks."""
    return BUDGET_MINUTES.get(LINE_OF.get(bench, bench))


@dataclass
class Run:
    bench: str
    where: str
    fault: str
    cpu_s: float
    wall_s: float


def read_run(log):
    """One bench run of a sign-off folder: its CPU as the bench printed it and
    its wall time from the command file's writing to the log's last write."""
    command = log.with_name(log.name + ".cmd")
    if not command.exists():
        raise RuntimeTableError(f"{log}: no command file beside the log")
    found = CPU_FIGURE.findall(log.read_text(errors="replace"))
    if not found:
        raise RuntimeTableError(f"{log}: the bench printed no cpu_s")
    return float(found[-1]), log.stat().st_mtime - command.stat().st_mtime


def runs(folder):
    """Every bench run under a sign-off folder, fault reruns included, and the
    command logs that are no bench run."""
    folder = Path(folder)
    found, unread = [], []
    for log in sorted(folder.rglob("command.log")):
        parts = log.relative_to(folder).parts
        if "spec" not in parts or len(parts) != parts.index("spec") + 4:
            unread.append(log)
            continue
        spec = parts.index("spec")
        fault = parts[parts.index("faults") + 1] if "faults" in parts[:spec] else ""
        bench, where = parts[spec + 1], parts[spec + 2]
        if budget_of(bench) is None:
            raise RuntimeTableError(f"{log}: bench {bench} has no line in the CPU table")
        cpu, wall = read_run(log)
        found.append(Run(bench, where, fault, cpu, wall))
    if not found:
        raise RuntimeTableError(f"no bench run under {folder}")
    return found, unread


def timeouts(config):
    """Each bench's time-out in minutes, as the sign-off configuration sets it."""
    benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    return {bench["name"]: bench.get("minutes", DEFAULT_TIMEOUT_MINUTES) for bench in benches}


def table(found, tests_cpu_s=None, unread=(), limits=None):
    limits = limits or {}
    lines = [f"not a bench run: {log}" for log in unread]
    lines += ["| bench | where | fault | CPU s | wall s | budget CPU s | time-out s | wall within a third |",
              "|---|---|---|---|---|---|---|---|"]
    for run in found:
        timeout = limits.get(run.bench, DEFAULT_TIMEOUT_MINUTES) * 60
        lines.append(f"| {run.bench} | {run.where} | {run.fault or '-'} | {run.cpu_s:.0f} | {run.wall_s:.0f} | "
                     f"{budget_of(run.bench) * 60:.0f} | {timeout:.0f} | "
                     f"{'yes' if run.wall_s <= timeout / 3 else 'no'} |")
    lines += ["", "| bench | runs | CPU min | budget CPU min |", "|---|---|---|---|"]
    groups = {}
    for run in found:
        key = f"{run.bench} (fault)" if run.fault else run.bench
        groups.setdefault(key, []).append(run)
    total = budget = 0.0
    for key, members in groups.items():
        minutes = sum(run.cpu_s for run in members) / 60
        allowed = sum(budget_of(run.bench) for run in members)
        total, budget = total + minutes, budget + allowed
        lines.append(f"| {key} | {len(members)} | {minutes:.1f} | {allowed:.1f} |")
    if tests_cpu_s is not None:
        total, budget = total + tests_cpu_s / 60, budget + BUDGET_MINUTES["tests"]
        lines.append(f"| tests | 1 | {tests_cpu_s / 60:.1f} | {BUDGET_MINUTES['tests']:.1f} |")
    lines.append(f"| today's benches | | {total:.1f} | {TODAY_MINUTES} |")
    lines.append(f"| whole run with the flow (not built) | | | {WHOLE_MINUTES} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU and wall time of each bench run against the plan's table")
    parser.add_argument("folder", help="the sign-off run's folder, such as build/signoff/dunstrobe")
    parser.add_argument("--tests-cpu", type=float, help="CPU seconds of the test stage")
    parser.add_argument("--config", default="signoff/dunstrobe.toml", help="the sign-off configuration with the time-outs")
    args = parser.parse_args(argv)
    try:
        found, unread = runs(args.folder)
        print(table(found, args.tests_cpu, unread, timeouts(args.config)))
    except RuntimeTableError as error:
        print(f"cpu table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
