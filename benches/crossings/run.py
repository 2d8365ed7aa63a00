# ------------------------------------------------------------------------------
# run.py  the crossings: signoff sim at each crossing corner
# ------------------------------------------------------------------------------
"""Run the named benches at every crossing corner, outside CI.

Usage: python3 benches/crossings/run.py [--config benches/crossings.toml] [--out build/crossings]
                                         [--jobs 3] [--only NAME,...] BENCH [BENCH ...]

The crossings are the [[corner]] entries written in the crossings configuration itself (not the
locked corners that it includes). Each one is a single call of the sign-off command,

    signoff sim CONFIG BENCH... --corner NAME --at temp=T --at vdd=V --out OUT/NAME -j 1

run in a snapshot of the project's cells/, benches/, signoff/ and layout/ taken at the start
(OUT/src), with the macro's GDS drawn there by the snapshot's layout scripts, so that every
crossing runs on one circuit and one layout while the working tree moves. Its output goes to
OUT/NAME.log, and its date, commit, command and the snapshot's hashes to OUT/NAME.json for the
docs generator (benches/crossings/table.py). T and V are the corner's own: --at replaces the
temperatures and supplies that some rows name, so each crossing runs once, at itself. At most
three crossings run at once (one ngspice thread each). --only reruns some crossings on the
snapshot that is there; a whole run takes a fresh one.

signoff sim exits 1 both when a row is missed (a result, which the docs report) and when a run
failed; so after each call its log is read, and an ngspice or post failure, a row that was not
measured or a bench that printed nothing fails this script (exit 1) once every crossing has run.
A configuration error (exit 2) fails at once. The snapshot is taken only when the tree reads
the same before and after the copy (an edit landing mid-copy is retried, three times at most).
"""

import argparse
import concurrent.futures
import json
import os
import shlex
import shutil
import subprocess
import time
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import simruns  # noqa: E402
import table  # noqa: E402

MAX_JOBS = 3
SNAPSHOT = ("cells", "benches", "signoff", "layout")  # what a crossing's figures depend on
# the drawn macro, built in the snapshot: every block by its script, then the top (Makefile's layout)
LAYOUT = (("layout/hyad_vdta.py", "build/gds/hyad_vdta.gds"),
          ("layout/hyad_dac.py", "1", "build/gds/hyad_dac.gds"),
          ("layout/hyad_dac.py", "2", "build/gds/hyad_dac2.gds"),
          ("layout/hyad_pdr.py", "build/gds/hyad_pdr.gds"),
          ("layout/hyad_mid.py", "build/gds/hyad_mid.gds"),
          ("layout/hyad_pins.py", "build/gds/hyad_pins.gds"),
          ("layout/hyad.py", "build/gds/hyad.gds"))


# ----------------------------------------------------------------------------------------------
# the run's record

def git(*args):
    return simruns.git(ROOT, *args)


def source_hashes(root):
    return simruns.source_hashes(root, SNAPSHOT)


def take_snapshot(dest, tries=3):
    """Copy cells/, benches/, signoff/ and layout/ to dest while no file changes under the copy."""
    for _ in range(tries):
        before = source_hashes(ROOT)
        shutil.rmtree(dest, ignore_errors=True)
        for top in SNAPSHOT:
            shutil.copytree(os.path.join(ROOT, top), os.path.join(dest, top),
                            ignore=shutil.ignore_patterns("__pycache__"))
        copied = source_hashes(dest)
        if before == copied == source_hashes(ROOT):
            return copied
        time.sleep(5)
    raise table.CrossingError(f"the tree kept changing during {tries} copies; no snapshot")


# ----------------------------------------------------------------------------------------------
# one crossing

def run_crossing(config, corner, benches, out, src, tree):
    name = corner["name"]
    folder = os.path.join(out, name)
    cmd = ["signoff", "sim", config, *benches, "--corner", name,
           "--at", f"temp={corner['temp']}", "--at", f"vdd={corner['vdd']}",
           "--out", folder, "-j", "1"]
    record = {
        "crossing": name,
        "corner": corner,
        "benches": list(benches),
        "config": config,
        "command": shlex.join(cmd),
        "started": simruns.now(),
        "snapshot": tree,
    }
    with open(os.path.join(out, name + ".log"), "w") as fh:
        res = subprocess.run(cmd, cwd=src, stdout=fh, stderr=subprocess.STDOUT)
    record["finished"] = simruns.now()
    record["exit"] = res.returncode
    with open(os.path.join(out, name + ".json"), "w") as fh:
        json.dump(record, fh, indent=1, sort_keys=True)
    return record


def check_crossing(record, out):
    """Problems of one crossing's run, as sentences (empty: it ran); the docs generator reads
    the run the same way."""
    try:
        table.load_crossing(out, record["corner"], record["benches"])
    except table.CrossingError as err:
        return [f"{record['crossing']}: {err} (see {out}/{record['crossing']}.log)"]
    return []


# ----------------------------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("benches", nargs="+", metavar="BENCH")
    ap.add_argument("--config", default="benches/crossings.toml")
    ap.add_argument("--out", default="build/crossings")
    ap.add_argument("--jobs", type=int, default=MAX_JOBS)
    ap.add_argument("--only", default="", help="these crossings, with commas between them")
    args = ap.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        ap.error(f"--jobs must be 1 to {MAX_JOBS} (a shared machine)")

    out = os.path.join(ROOT, args.out)
    src = os.path.join(out, "src")
    stamp = os.path.join(out, "src.json")
    os.makedirs(out, exist_ok=True)
    try:
        if args.only:
            # a rerun: the same snapshot, and the tree it was taken from
            try:
                with open(stamp) as fh:
                    tree = json.load(fh)
            except (OSError, ValueError) as err:
                raise table.CrossingError(f"--only needs a whole run's snapshot ({err})") from err
            if source_hashes(src) != tree["sources"]:
                raise table.CrossingError(f"{src} is not the snapshot that {stamp} records")
        else:
            tree = {
                "commit": git("rev-parse", "HEAD").strip(),
                "uncommitted": sorted(ln[3:] for ln in git(
                    "status", "--porcelain", "--", *SNAPSHOT).splitlines()),
                "taken": simruns.now(),
                "sources": take_snapshot(src),
            }
            with open(stamp, "w") as fh:
                json.dump(tree, fh, indent=1, sort_keys=True)
        if not os.path.exists(os.path.join(src, LAYOUT[-1][-1])):
            for step in LAYOUT:
                res = subprocess.run([sys.executable, *step], cwd=src, capture_output=True, text=True)
                if res.returncode != 0:
                    raise table.CrossingError(f"the layout ({step[0]}) could not be drawn in {src}: "
                                              f"{res.stderr.strip()[-400:]}")
        conf = table.Config(src, args.config)
        conf.check_benches(args.benches)
        crossings = conf.crossings
        if args.only:
            wanted = args.only.split(",")
            unknown = sorted(set(wanted) - {c["name"] for c in crossings})
            if unknown:
                raise table.CrossingError(f"no crossing named {', '.join(unknown)} in {args.config}")
            crossings = [c for c in crossings if c["name"] in wanted]
    except table.CrossingError as err:
        print(f"crossings: {err}", file=sys.stderr)
        return 2
    problems = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_crossing, args.config, c, args.benches, out, src, tree):
                   c["name"] for c in crossings}
        for fut in concurrent.futures.as_completed(futures):
            record = fut.result()  # an exception here (no signoff, a full disk) stops the run
            found = check_crossing(record, out)
            state = "FAILED" if found else "ran"
            print(f"crossing {record['crossing']}: {state} (signoff sim exit {record['exit']}, "
                  f"{record['started']} to {record['finished']})", flush=True)
            problems += found
    return simruns.report_problems("crossings", problems)


if __name__ == "__main__":
    sys.exit(main())
