# ------------------------------------------------------------------------------
# table.py  docs/crossings.md from the crossing runs
# ------------------------------------------------------------------------------
"""Write docs/crossings.md from the runs that benches/crossings/run.py left in build/crossings/.

Usage: python3 benches/crossings/table.py [--config benches/crossings.toml] [--runs build/crossings]
                                           [--doc docs/crossings.md]

The crossings are the [[corner]] entries of the crossings configuration itself; the rows and
their limits are read from the files that it includes (signoff/hyad.toml and the locked limits),
never typed here. For each crossing it reads:
- NAME.json: the run's date, commit, command and signoff sim's exit status (run.py writes it);
- NAME.log: what signoff sim printed; its "row ROW, met|missed ..." lines are the verdicts;
- NAME/spec/BENCH/*/run.sp: the deck that signoff built (its .lib sections, .temp, vdd), held to
  the crossing's corner;
- NAME/spec/BENCH/*/run.log and post.log: the figures, as the deck and post script printed them
  ("name = number").

Anything missing or garbled (no record, a failed run, a figure that was not printed or is not a
finite number, a row with no verdict, a deck at another corner) stops it with exit 1 and no
document: a crossing never drops out of the table silently.
"""

import argparse
import json
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import simruns  # noqa: E402
from simruns import deck_conditions, netlists, run_folder  # noqa: E402,F401

# The figures each table shows; None: every figure that the bench prints, in its order.
SHOWN = {
    "tune": ["f0_min_khz", "f0_max_khz", "q_min", "q_max"],
    "resp": ["q", "f0_khz", "hp_dc_na", "lp_dc_na"],
    "power": ["power_uw", "idd_ua"],
    "mid_noise": None,
    "pdr_rin": None,
}

ABOUT = {
    "mid_noise": "hyad_mid alone: VMID, the mid-rail's own current, its output resistance and noise "
                 "density (a .noise estimate)",
    "pdr_rin": "hyad_pdr alone: the conveyor's input resistance, HP gain, compliance and noise "
               "(a .noise estimate)",
    "resp": "the whole filter at mid code, QT = 01: Q and f0 fitted from BP, and the DC currents of "
            "HP and LP with the 30 nA ambient",
    "power": "the whole filter's supply power and current at mid code (review R10)",
    "tune": "the DACs: the f0 range over the 16 codes (covered at every QT setting) and Q over "
            "every code at QT = 01",
}

ROW_RE = re.compile(r"^row ([A-Za-z0-9_]+), (met|missed|not measured)\b(.*)$")

# A crossing that did not run, or a record that cannot be read: no table.
CrossingError = simruns.RunError


# ----------------------------------------------------------------------------------------------
# configuration

class Config:
    """The crossings configuration and the files it includes (read, never judged here)."""

    def __init__(self, root, path):
        self.root = root
        self.path = path
        self.crossings = []
        self.benches = {}
        self.rows = []
        self.files = simruns.read_config(root, path, self._visit)
        if not self.crossings:
            raise CrossingError(f"{path} names no [[corner]]: no crossing to run")

    def _visit(self, path, data, top):
        if top:
            self.crossings += [simruns.check_corner(c, path, "crossing")
                               for c in data.get("corner", [])]
        for b in data.get("bench", []):
            self.benches[b["name"]] = b
        for r in data.get("spec", []):
            self.rows.append(dict(r))

    def check_benches(self, benches):
        missing = [b for b in benches if b not in self.benches]
        if missing:
            raise CrossingError(f"no bench {', '.join(missing)} in {' or '.join(self.files)}")
        if len(set(benches)) != len(benches):
            raise CrossingError("a bench is named twice")

    def rows_of(self, bench):
        return [r for r in self.rows if r["figure"].split(".")[0] == bench]


def row_applies(row, crossing):
    """A row that fixes its own supply (the stretch rows at 1.0 V) is not judged at a crossing
    at another supply: signoff sim's --at moved it off its own point."""
    at = row.get("at", {})
    if "vdd" in at:
        vdds = at["vdd"] if isinstance(at["vdd"], list) else [at["vdd"]]
        return any(math.isclose(v, crossing["vdd"]) for v in vdds)
    return "samples" not in row


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    return f"<= {row['max']:g}{unit}"


# ----------------------------------------------------------------------------------------------
# what a run left

def check_log(text, crossing, benches):
    """Verdicts {row: (status, rest)} from signoff sim's output of one crossing; fails on a bench
    that printed no figures (an ngspice or post error), an unknown verdict or a cut-off log."""
    lines = text.splitlines()
    simruns.check_finished(lines)
    seen = set()
    verdicts = {}
    for ln in lines:
        found = simruns.bench_line(ln, crossing, benches)
        if found:
            seen.add(found[0])
            continue
        if ln.startswith("row "):
            r = ROW_RE.match(ln)
            if not r:
                raise CrossingError(f"a verdict that is not understood: {ln!r}")
            if r.group(2) == "not measured":
                raise CrossingError(f"row {r.group(1)} was not measured{r.group(3)}")
            if r.group(1) in verdicts:
                raise CrossingError(f"row {r.group(1)} has two verdicts")
            verdicts[r.group(1)] = (r.group(2), r.group(3).strip())
    simruns.check_seen(seen, benches)
    return verdicts


def read_figures(rundir):
    """{name: value} printed by the deck and, where the bench has one, its post script."""
    return simruns.read_figures(rundir, post_needed=False)


def check_deck(cond, crossing):
    """The deck is at the crossing: transistors, MIM, temperature, supply."""
    simruns.check_deck(cond, crossing, "crossing")


# ----------------------------------------------------------------------------------------------
# one crossing, all benches

def load_crossing(runs, crossing, benches=None, snapshot=None):
    """Record, verdicts and figures {bench: {name: value}} of one crossing's run; snapshot, when
    given, is the one that every crossing must have run on."""
    name = crossing["name"]
    try:
        with open(os.path.join(runs, name + ".json")) as fh:
            record = json.load(fh)
    except (OSError, ValueError) as err:
        raise CrossingError(f"{name}: no readable run record ({err}); run `make crossings`") from err
    if benches is not None and record["benches"] != benches:
        raise CrossingError(f"{name}: ran {record['benches']}, not {benches}")
    if record["exit"] not in (0, 1):
        raise CrossingError(f"{name}: signoff sim exited {record['exit']}")
    if record.get("corner") != crossing:
        raise CrossingError(f"{name}: run at {record.get('corner')}, not at {crossing}")
    if snapshot is not None and record["snapshot"]["sources"] != snapshot["sources"]:
        raise CrossingError(f"{name}: run on another snapshot than {runs}/src.json records "
                            "(a whole run makes them agree)")
    with open(os.path.join(runs, name + ".log")) as fh:
        text = fh.read()
    verdicts = check_log(text, name, record["benches"])
    record["netlists"] = netlists(text)
    figures = {}
    for bench in record["benches"]:
        rundir = run_folder(os.path.join(runs, name), bench)
        check_deck(deck_conditions(os.path.join(rundir, "run.sp")), crossing)
        figures[bench] = read_figures(rundir)
    return record, verdicts, figures


# ----------------------------------------------------------------------------------------------
# the document

def fmt(value):
    return f"{value:.4g}"


def bench_table(bench, conf, crossings, loaded):
    shown = SHOWN.get(bench)
    if shown is None:
        shown = []
        for c in crossings:
            shown += [n for n in loaded[c["name"]][2][bench] if n not in shown]
    rows = conf.rows_of(bench)
    head = ["crossing"] + shown + ["rows (limit): verdict"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    skipped = set()
    for c in crossings:
        _rec, verdicts, figures = loaded[c["name"]]
        figs = figures[bench]
        cells = [c["name"]]
        for n in shown:
            if n not in figs:
                raise CrossingError(f"{c['name']}: {bench} printed no {n}")
            cells.append(fmt(figs[n]))
        judged = []
        for r in rows:
            if not row_applies(r, c):
                skipped.add(r["name"])
                continue
            if r["name"] not in verdicts:
                raise CrossingError(f"{c['name']}: signoff sim gave row {r['name']} no verdict")
            status = verdicts[r["name"]][0]
            mark = " (stretch)" if r.get("stretch") else ""
            mark += " (tt row)" if r.get("corners") else ""
            word = f"**{status}**" if status == "missed" and not r.get("stretch") else status
            judged.append(f"{r['name']}{mark} ({limit_text(r)}): {word}")
        cells.append("; ".join(judged) if judged else "no row")
        out.append("| " + " | ".join(cells) + " |")
    return out, sorted(skipped)


def document(conf, crossings, loaded, command):
    recs = [loaded[c["name"]][0] for c in crossings]
    snap = recs[0]["snapshot"]
    first = min(r["started"] for r in recs)
    last = max(r["finished"] for r in recs)
    benches = recs[0]["benches"]
    lines = [
        "# Hyad at the crossing corners",
        "",
        f"Generated by `{command}` from the runs of `make crossings` in build/crossings/; do not "
        "edit by hand. Outside CI: the specification asks that each block's shortest bench runs "
        "once at the crossings that its ranges allow, before the corners count as closed.",
        "",
        f"Run: {first} to {last} (UTC), on a snapshot of cells/, benches/, signoff/ and layout/ "
        f"(the whole macro drawn from it) taken "
        f"{snap['taken']} at commit {snap['commit'][:7]}"
        + (f" with uncommitted changes in {', '.join(snap['uncommitted'])}" if snap["uncommitted"]
           else " (clean tree)")
        + ". Each crossing is one `signoff sim` of the benches "
        + ", ".join(f"`{b}`" for b in benches)
        + f" on `{conf.path}` (signoff/hyad.toml with corners added), e.g.:",
        "",
        f"    {recs[0]['command']}",
        "",
        "Netlists, in signoff sim's words: "
        + "; ".join(sorted({r["netlists"] for r in recs}))
        + ". Noise figures are .noise estimates. Verdicts are signoff sim's own, against the limits of signoff/hyad.toml and "
        "the locked limits that it includes; a row marked (tt row) is one that the specification "
        "sets at the typical corner alone, judged here for information.",
        "",
        "## 1. The crossings",
        "",
        "The ten corners of the crossings configuration; each deck was checked to carry its "
        "crossing's transistor and MIM sections, temperature and supply.",
        "",
        "| crossing | transistors | supply (V) | temperature (C) | MIM | signoff sim exit |",
        "|---|---|---|---|---|---|",
    ]
    for c, r in zip(crossings, recs):
        lines.append(f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | "
                     f"{c.get('cap', 'typ')} | {r['exit']} |")
    lines += ["", "Exit 1 means that a row was missed; a run that failed would have stopped this "
              "document.", ""]
    skipped_all = set()
    for k, bench in enumerate(benches, start=2):
        body, skipped = bench_table(bench, conf, crossings, loaded)
        skipped_all.update(skipped)
        misses = sum(1 for ln in body[2:] if "**missed**" in ln)
        lines += [f"## {k}. {bench}", "",
                  f"`{bench}`: {ABOUT.get(bench, 'as configured in signoff/hyad.toml')}. "
                  f"{misses} of {len(crossings)} crossings miss a binding row.", ""]
        lines += body + [""]
    if skipped_all:
        lines += ["Not judged here: " + ", ".join(sorted(skipped_all)) + ". These stretch rows "
                  "are set at their own supply, which --at replaced with the crossing's.", ""]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", default="benches/crossings.toml")
    ap.add_argument("--runs", default="build/crossings")
    ap.add_argument("--doc", default="docs/crossings.md")
    args = ap.parse_args(argv)
    command = "python3 benches/crossings/table.py" + "".join(
        f" {a}" for a in (argv if argv is not None else sys.argv[1:]))
    runs = os.path.join(ROOT, args.runs)
    try:
        try:
            with open(os.path.join(runs, "src.json")) as fh:
                snapshot = json.load(fh)
        except (OSError, ValueError) as err:
            raise CrossingError(f"no snapshot record in {args.runs} ({err}); run `make crossings`") from err
        conf = Config(os.path.join(runs, "src"), args.config)
        loaded = {}
        benches = None
        for c in conf.crossings:
            loaded[c["name"]] = load_crossing(runs, c, benches, snapshot)
            benches = loaded[c["name"]][0]["benches"]
        text = document(conf, conf.crossings, loaded, command)
    except CrossingError as err:
        print(f"crossings table: {err}", file=sys.stderr)
        return 1
    with open(os.path.join(ROOT, args.doc), "w") as fh:
        fh.write(text)
    print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
