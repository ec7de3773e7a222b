# ======================================================================
# run_times.py  elapsed time of every simulation in a sign-off run
# ======================================================================
"""Each run folder of a sign-off holds run.log.cmd, written as the run starts,
and run.log, closed as it ends (command.log.cmd and command.log for a
command bench). With one run a core, the difference is the CPU time of
that run."""

import os
import sys


class RunTimeError(Exception):
    pass


def run_seconds(folder):
    """Elapsed seconds of one run folder."""
    for log in ("run.log", "command.log"):
        if os.path.exists(os.path.join(folder, log + ".cmd")):
            break
    else:
        raise RunTimeError(f"{folder}: neither run.log.cmd nor command.log.cmd")
    try:
        start = os.stat(os.path.join(folder, log + ".cmd")).st_mtime
        end = os.stat(os.path.join(folder, log)).st_mtime
    except OSError as error:
        raise RunTimeError(f"{folder}: {error}") from error
    if end < start:
        raise RunTimeError(f"{folder}: {log} is older than {log}.cmd")
    return end - start


def bench_times(spec_folder):
    """{bench: [seconds of each run]} under a sign-off's spec folder."""
    if not os.path.isdir(spec_folder):
        raise RunTimeError(f"{spec_folder}: no such folder")
    times = {}
    for bench in sorted(os.listdir(spec_folder)):
        path = os.path.join(spec_folder, bench)
        if not os.path.isdir(path):
            continue
        runs = sorted(name for name in os.listdir(path) if os.path.isdir(os.path.join(path, name)))
        if not runs:
            raise RunTimeError(f"{path}: no run folders")
        times[bench] = [run_seconds(os.path.join(path, run)) for run in runs]
    if not times:
        raise RunTimeError(f"{spec_folder}: no benches")
    return times


def table(times):
    """Rows of bench, runs, mean and total minutes, and the grand total."""
    lines = [f"{'bench':<16}{'runs':>6}{'mean s':>10}{'total min':>11}"]
    for bench, seconds in times.items():
        lines.append(f"{bench:<16}{len(seconds):>6}{sum(seconds) / len(seconds):>10.0f}{sum(seconds) / 60:>11.1f}")
    total = sum(sum(seconds) for seconds in times.values())
    lines.append(f"{'all':<16}{sum(len(s) for s in times.values()):>6}{'':>10}{total / 60:>11.1f}")
    return lines


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: run_times.py SIGNOFF_OUT/spec")
    try:
        print("\n".join(table(bench_times(sys.argv[1]))))
    except RunTimeError as error:
        sys.exit(f"run_times: {error}")
