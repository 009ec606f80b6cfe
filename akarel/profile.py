"""Run one transient deck of a sign-off run alone and show where its time goes.

Usage: python3 -m akarel.profile RUN_FOLDER COPY_FOLDER
"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from akarel.measure import MeasurementError, read_table

EDGE_GROUP = 25e-6
# position against the nearest edge group, whose edges sit at -gap/2 and +gap/2
ZONES = [
    ("quiet", None, None),
    ("lead-in, -1 to -0.1 us", -1e-6, -0.1e-6),
    ("first edge and gap", -0.1e-6, 0.1e-6),
    ("driver, 0.1 to 0.3 us", 0.1e-6, 0.3e-6),
    ("settling, 0.3 to 1 us", 0.3e-6, 1e-6),
]
USAGE = {
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
    "Transient iterations": "iterations",
    "Circuit Equations": "equations",
    "Transient load time": "load_s",
    "Transient factor time": "factor_s",
    "Transient solve time": "solve_s",
    "Transient analysis time": "analysis_s",
}


def copy_deck(source, target):
    """The deck and its netlist, with rusage after a transient and the kit's
    .spiceinit on one thread beside them. Returns the transient's record, or
    None for a deck without a transient."""
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(source / name, target / name)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (target / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    deck = (target / "run.sp").read_text()
    deck, count = re.subn(r"^(tran .*)$", r"\1\nrusage all", deck, count=1, flags=re.MULTILINE)
    if count == 0:
        return None
    (target / "run.sp").write_text(deck)
    match = re.search(r"^wrdata\s+(\S+)", deck, re.MULTILINE)
    if not match:
        raise MeasurementError(f"{source / 'run.sp'} writes no record")
    return match.group(1)


def run(folder, transient):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "profile.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice stopped, see {folder / 'profile.log'}")
    figures = {"cpu_s": after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime}
    if not transient:
        return figures
    for line in (folder / "profile.log").read_text().splitlines():
        name, _, value = line.partition("=")
        if name.strip() in USAGE:
            figures[USAGE[name.strip()]] = float(value)
    missing = set(USAGE.values()) - set(figures)
    if missing:
        raise MeasurementError(f"rusage printed no {', '.join(sorted(missing))}")
    return figures


def zone_counts(time):
    """Accepted time points in each zone around the clock's edge groups, and
    the number of edge groups that the record holds."""
    groups = np.round(time / EDGE_GROUP)
    offset = time - groups * EDGE_GROUP
    near = (groups > 0) & (np.abs(offset) < 1e-6)
    counts = {"quiet": int(np.sum(~near))}
    for name, start, stop in ZONES[1:]:
        counts[name] = int(np.sum(near & (offset >= start) & (offset < stop)))
    return counts, int(np.floor(time[-1] / EDGE_GROUP + 1e-3))


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        record = copy_deck(source, target)
        figures = run(target, record is not None)
        table = read_table(target / record, []) if record else None
    except (MeasurementError, OSError, KeyError) as error:
        print(f"profile: {error}", file=sys.stderr)
        return 1
    print(f"deck: {source / 'run.sp'}")
    if table is None:
        print(f"cpu: {figures['cpu_s']:.1f} s, no transient")
        return 0
    print(f"cpu: {figures['cpu_s']:.1f} s, transient {figures['analysis_s']:.1f} s "
          f"(device load {figures['load_s']:.1f}, factor {figures['factor_s']:.1f}, solve {figures['solve_s']:.1f})")
    print(f"time points: {figures['accepted']:.0f} accepted, {figures['rejected']:.0f} rejected; "
          f"{figures['iterations']:.0f} iterations; {figures['equations']:.0f} equations")
    counts, groups = zone_counts(table["scale"])
    print(f"accepted points by zone, over {groups} clock edge groups:")
    for name, _, _ in ZONES:
        share = f", {counts[name] / groups:.0f} a group" if name != "quiet" and groups else ""
        print(f"  {name}: {counts[name]}{share}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
