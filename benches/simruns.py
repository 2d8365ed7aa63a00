# ------------------------------------------------------------------------------
# simruns.py  reading what a signoff sim run left
# ------------------------------------------------------------------------------
"""What the crossings and misuse runners and their docs generators share: the configuration
and its includes, signoff sim's log, a bench's run folder, its figures and its deck's corner,
and the tree's record (commit and hashes).

Anything missing or garbled raises RunError: a run never drops out of a table silently.
"""

import datetime
import hashlib
import math
import os
import re
import subprocess
import sys
import tomllib

FIG_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
BENCH_RE = re.compile(r"^([A-Za-z0-9_]+) ([A-Za-z0-9_]+)((?: [a-z]+=\S+)*): (.*)$")
FIGS_RE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*=")
DECK_LIB_RE = re.compile(r"^\.lib\s+\S*/(cornerMOSlv|cornerCAP|cornerRES)\.lib\s+(\w+)", re.I)
LIB_KEY = {"cornermoslv": "process", "cornercap": "cap", "cornerres": "res"}


class RunError(Exception):
    """A run that did not happen, or a record that cannot be read: no document."""


# ----------------------------------------------------------------------------------------------
# configuration

def read_config(root, path, visit, files=None, top=True):
    """Read a signoff configuration and its includes; visit(path, data, top) is called for each
    file after the files it includes. Returns the files in the order they were opened."""
    files = [] if files is None else files
    if path in files:
        raise RunError(f"{path} is included twice")
    try:
        with open(os.path.join(root, path), "rb") as fh:
            data = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise RunError(f"cannot read {path}: {err}") from err
    files.append(path)
    inc = data.get("include", [])
    for sub in [inc] if isinstance(inc, str) else inc:
        read_config(root, sub, visit, files, top=False)
    visit(path, data, top)
    return files


def check_corner(corner, path, what):
    for key in ("name", "process", "vdd", "temp"):
        if key not in corner:
            raise RunError(f"{what} {corner.get('name', '?')} in {path} has no {key}")
    return dict(corner)


# ----------------------------------------------------------------------------------------------
# signoff sim's log

def check_finished(lines):
    if not any(ln.startswith("Not a sign-off.") for ln in lines):
        raise RunError("signoff sim did not finish (no closing line in its log)")


def bench_line(ln, point, benches):
    """(bench, extra point) for a line of figures of one of the benches at the point, or None;
    a bench that printed a failure there raises."""
    m = BENCH_RE.match(ln)
    if not (m and m.group(1) in benches and m.group(2) == point):
        return None
    if not FIGS_RE.match(m.group(4)):
        raise RunError(f"bench {m.group(1)} failed: {m.group(4)}")
    return m.group(1), m.group(3).strip()


def check_seen(seen, benches):
    missing = [b for b in benches if b not in seen]
    if missing:
        raise RunError(f"no figures from {', '.join(missing)} in signoff sim's log")


def netlists(text):
    """signoff sim's own words on which netlists ran: 'Schematic of hyad_mid, ...'."""
    for ln in text.splitlines():
        m = re.match(r"^Not a sign-off\. (.+?); runs in ", ln)
        if m:
            return m.group(1)
    raise RunError("signoff sim did not say which netlists ran")


# ----------------------------------------------------------------------------------------------
# a bench's run folder

def run_folder(folder, bench):
    """The one run folder of a bench: spec/BENCH/<corner and point>/."""
    base = os.path.join(folder, "spec", bench)
    subs = sorted(os.listdir(base)) if os.path.isdir(base) else []
    if len(subs) != 1:
        raise RunError(f"{base} holds {len(subs)} runs, not one")
    return os.path.join(base, subs[0])


def read_figures(rundir, post_needed):
    """{name: value} printed by the deck (run.log) and its post script (post.log), in order.
    A missing run.log (or post.log, when post_needed), a name printed twice with two values, a
    value that is no finite number, or no figure at all is an error."""
    figs = {}
    for log in (os.path.join(rundir, n) for n in ("run.log", "post.log")):
        if not os.path.isfile(log):
            if log.endswith("run.log") or post_needed:
                raise RunError(f"{log} is missing")
            continue
        with open(log, errors="replace") as fh:
            for ln in fh:
                m = FIG_RE.match(ln)
                if not m:
                    continue
                name, text = m.groups()
                try:
                    value = float(text)
                except ValueError as err:
                    raise RunError(f"{log}: {name} = {text} is not a number") from err
                if not math.isfinite(value):
                    raise RunError(f"{log}: {name} = {text} is not a finite number")
                if name in figs and figs[name] != value:
                    raise RunError(f"{log}: {name} printed twice ({figs[name]:g}, {value:g})")
                figs[name] = value
    if not figs:
        raise RunError(f"{rundir} printed no figure")
    return figs


def deck_conditions(path):
    """Process, MIM and resistor sections, temperature and supply of a deck that signoff built."""
    cond = {}
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as err:
        raise RunError(f"cannot read {path}: {err}") from err
    for ln in text.splitlines():
        m = DECK_LIB_RE.match(ln)
        if m:
            cond[LIB_KEY[m.group(1).lower()]] = m.group(2).split("_", 1)[1]
        elif ln.lower().startswith(".temp "):
            cond["temp"] = float(ln.split()[1])
        elif re.match(r"^\.param\s+vdd\s*=", ln, re.I):
            cond["vdd"] = float(ln.split("=", 1)[1].split()[0])
    for key in ("process", "cap", "temp", "vdd"):
        if key not in cond:
            raise RunError(f"{path} sets no {key}")
    return cond


def check_deck(cond, corner, what):
    """The deck is at the corner: transistors, MIM, temperature, supply (typical MIM by
    default); what names the corner in the message ('corner', 'crossing')."""
    want = {"process": corner["process"], "cap": corner.get("cap", "typ"),
            "temp": float(corner["temp"]), "vdd": float(corner["vdd"])}
    for key, value in want.items():
        got = cond[key]
        same = math.isclose(got, value) if isinstance(value, float) else got == value
        if not same:
            raise RunError(f"deck at {key} {got}, not the {what}'s {value}")


# ----------------------------------------------------------------------------------------------
# the tree's record

def git(root, *args):
    res = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    if res.returncode != 0:
        raise RunError(f"git {' '.join(args)} failed: {res.stderr.strip()}")
    return res.stdout


def source_hashes(root, tops):
    """sha256 of every file under the folders tops (build output excluded)."""
    out = {}
    for top in tops:
        for base, dirs, files in os.walk(os.path.join(root, top)):
            dirs[:] = sorted(d for d in dirs if d != "__pycache__")
            for f in sorted(files):
                path = os.path.join(base, f)
                with open(path, "rb") as fh:
                    out[os.path.relpath(path, root)] = hashlib.sha256(fh.read()).hexdigest()
    return out


def report_problems(what, problems):
    """Print the runs that failed and return the exit status: 1 if any failed, else 0."""
    if not problems:
        return 0
    print(f"{what}: these runs failed; their figures are not a result:", file=sys.stderr)
    for p in problems:
        print("  " + p, file=sys.stderr)
    return 1


def now():
    return datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")
