# ------------------------------------------------------------------------------
# run.py  the misuse runs: signoff sim at tt, ss and ff
# ------------------------------------------------------------------------------
"""Run the misuse benches at the sign-off corners, outside CI.

Usage: python3 benches/misuse/run.py [--config benches/misuse.toml] [--out build/misuse]
                                     [--corners tt,ss,ff] [--jobs 2]

The benches are the [[bench]] entries written in the misuse configuration itself (not those of
signoff/hyad.toml, which it includes). Each corner is one call of the sign-off command,

    signoff sim CONFIG BENCH... --corner C --out OUT/C -j 1

in the working tree as it is: its output goes to OUT/C.log, and its date, commit, command, exit
status and the hashes of cells/, benches/, signoff/ and layout/ to OUT/C.json for the docs
generator (benches/misuse/table.py). At most two corners run at once (one ngspice thread each).
A tree that changes while a corner runs fails that corner (its figures would belong to no one
circuit). signoff sim exits 1 when a row is missed; the misuse benches carry no rows, so any exit
but 0 is a failure, as is a bench that printed no figure or a post script that failed: each is
reported, and the script exits 1 once every corner has run.
"""

import argparse
import concurrent.futures
import json
import os
import shlex
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import simruns  # noqa: E402
import table  # noqa: E402

MAX_JOBS = 2
TREE = ("cells", "benches", "signoff", "layout")  # what the figures depend on


def git(*args):
    return simruns.git(ROOT, *args)


def source_hashes(root):
    return simruns.source_hashes(root, TREE)


def run_corner(config, corner, benches, out, tree):
    folder = os.path.join(out, corner)
    cmd = ["signoff", "sim", config, *benches, "--corner", corner, "--out", folder, "-j", "1"]
    record = {"corner": corner, "benches": list(benches), "config": config,
              "command": shlex.join(cmd), "started": simruns.now(), "tree": tree}
    with open(os.path.join(out, corner + ".log"), "w") as fh:
        res = subprocess.run(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT)
    record["finished"] = simruns.now()
    record["exit"] = res.returncode
    record["tree_after"] = source_hashes(ROOT) == tree["sources"]
    with open(os.path.join(out, corner + ".json"), "w") as fh:
        json.dump(record, fh, indent=1, sort_keys=True)
    return record


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", default="benches/misuse.toml")
    ap.add_argument("--out", default="build/misuse")
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = ap.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        ap.error(f"--jobs must be 1 to {MAX_JOBS} (a shared machine)")
    out = os.path.join(ROOT, args.out)
    try:
        conf = table.Config(ROOT, args.config)
        corners = args.corners.split(",")
        unknown = [c for c in corners if c not in conf.corners]
        if unknown or len(set(corners)) != len(corners):
            raise table.MisuseError(f"corners {args.corners}: the configuration has "
                                    f"{', '.join(conf.corners)}, each once")
        tree = {"commit": git("rev-parse", "HEAD").strip(),
                "uncommitted": sorted(ln[3:] for ln in git("status", "--porcelain", "--",
                                                           *TREE).splitlines()),
                "taken": simruns.now(), "sources": source_hashes(ROOT)}
    except table.MisuseError as err:
        print(f"misuse: {err}", file=sys.stderr)
        return 2
    os.makedirs(out, exist_ok=True)
    for c in corners:
        for stale in (os.path.join(out, c + ".json"), os.path.join(out, c + ".log")):
            if os.path.exists(stale):
                os.remove(stale)
    problems = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_corner, args.config, c, conf.benches, out, tree)
                   for c in corners]
        for fut in concurrent.futures.as_completed(futures):
            record = fut.result()  # an exception here (no signoff, a full disk) stops the run
            try:
                table.load_corner(out, record["corner"], conf)
                found = None
            except table.MisuseError as err:
                found = f"{record['corner']}: {err} (see {out}/{record['corner']}.log)"
                problems.append(found)
            print(f"misuse {record['corner']}: {'FAILED' if found else 'ran'} (signoff sim exit "
                  f"{record['exit']}, {record['started']} to {record['finished']})", flush=True)
    return simruns.report_problems("misuse", problems)


if __name__ == "__main__":
    sys.exit(main())
