import concurrent.futures
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from .sweep import KINDS, SweepError, parse, save

FINISHED = "sweep finished"
# A sweep runs for seconds; this bound only stops a hung ngspice, and its expiry fails the build.
HUNG_SECONDS = 1800


def available_cores():
    """The cores this process may run on, which is fewer than the machine's under a CPU affinity mask."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def table_path(folder, sweep, kind):
    return Path(folder) / f"{sweep.table_name(kind)}.npz"


def is_current(folder, sweep):
    digest = sweep.digest()
    for kind in KINDS:
        path = table_path(folder, sweep, kind)
        if not path.exists():
            return False
        try:
            with np.load(path) as stored:
                if str(stored["digest"]) != digest:
                    return False
        except (OSError, ValueError, KeyError):
            return False
    return True


def run(sweep, folder):
    """Runs one sweep in its own folder and stores its table. Raises SweepError naming the deck."""
    work = Path(folder) / "runs" / sweep.name
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    deck = work / f"{sweep.name}.sp"
    deck.write_text(sweep.deck())
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True, timeout=HUNG_SECONDS)
    except FileNotFoundError:
        raise SweepError(f"{deck}: ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SweepError(f"{deck}: ngspice did not finish") from None
    (work / "ngspice.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FINISHED not in done.stdout:
        raise SweepError(f"{deck}: ngspice stopped early (exit {done.returncode}); see {work / 'ngspice.out'}")
    try:
        tables = parse(sweep, work)
    except SweepError as error:
        raise SweepError(f"{deck}: {error}") from None
    save(sweep, tables, folder)
    return sweep


def build(sweeps, folder, workers=None, out=sys.stdout):
    """Runs every sweep whose table is missing or stale, in parallel, and stops at the first that fails."""
    folder = Path(folder)
    todo = [sweep for sweep in sweeps if not is_current(folder, sweep)]
    total, done = len(sweeps), len(sweeps) - len(todo)
    print(f"tables: {done}/{total} current", file=out, flush=True)
    if not todo:
        return
    workers = workers or available_cores()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        running = [pool.submit(run, sweep, folder) for sweep in todo]
        try:
            for future in concurrent.futures.as_completed(running):
                finished = future.result()
                done += 1
                print(f"tables: {done}/{total} done ({finished.name})", file=out, flush=True)
        except BaseException:
            for future in running:
                future.cancel()
            raise
