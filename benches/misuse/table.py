# ------------------------------------------------------------------------------
# table.py  docs/misuse.md from the misuse runs
# ------------------------------------------------------------------------------
"""Write docs/misuse.md from the runs that benches/misuse/run.py left in build/misuse/.

Usage: python3 benches/misuse/table.py [--config benches/misuse.toml] [--runs build/misuse]
                                       [--doc docs/misuse.md]

The benches are the misuse configuration's own; the corners are those of the files that it
includes (the locked tt, ss and ff), read, never typed here. For each corner it reads:
- C.json: the run's date, commit, command and signoff sim's exit status (run.py writes it);
- C.log: what signoff sim printed: a line of figures for each bench, or its failure;
- C/spec/BENCH/C/run.sp: the deck that signoff built, held to the corner's transistor and MIM
  sections, temperature and supply;
- C/spec/BENCH/C/run.log and post.log: the figures, as the deck and post script printed them.

Anything missing or garbled (no record, a failed run, a figure that was not printed or is not a
finite number, a deck at another corner, a tree that moved during the run) stops it with exit 1
and no document: a misuse never drops out of the table silently.

Failures (the misuse rule, architecture section 4): a misuse that draws more than
10 uW (the supply's power and the power that the output holds deliver into the pins, the mean
over the misuse window or any one tone period), or a filter that is not back within the band of
its normal gains after the cause is removed.
"""

import argparse
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import simruns  # noqa: E402
from simruns import (check_deck, deck_conditions, netlists, read_figures,  # noqa: E402,F401
                     run_folder)

POWER_LIMIT_UW = 10.0

# misuse: (bench, what it is, kind); kind static: the misuse holds for the whole run (window
# mis); dynamic: normal (on), misuse (mis), then the cause removed (after, recovery)
MISUSES = {
    "pdr_open": ("misuse_pdr_open", "PDR open, photodiode anode at VSS", "static"),
    "pdr_gnd": ("misuse_pdr_gnd", "PDR tied to VSS, then released", "dynamic"),
    "ibias_open": ("misuse_ibias_open", "IBIAS open, then reconnected", "dynamic"),
    "amb_step": ("misuse_amb_step", "ambient 30 to 300 nA, then back", "dynamic"),
}
# code and trim pins left open at mid code (F3 high, the rest low, QT = 01): pin, its default
FLOATS = (("F3", 0), ("F2", 0), ("F1", 0), ("F0", 0), ("QT1", 0), ("QT0", 1))
for _pin, _dflt in FLOATS:
    MISUSES[_pin.lower() + "_float"] = (f"misuse_{_pin.lower()}_float", f"{_pin} open at mid code",
                                        "static")
NORMAL = "misuse_normal"

# A run that did not happen, or a record that cannot be read: no document.
MisuseError = simruns.RunError


# ----------------------------------------------------------------------------------------------
# configuration

class Config:
    """The misuse configuration: its own benches, and the corners of the files it includes."""

    def __init__(self, root, path):
        self.root = root
        self.path = path
        self.corners = {}
        self.benches = []
        self.files = simruns.read_config(root, path, self._visit)
        if not self.corners:
            raise MisuseError(f"{path} and its includes name no [[corner]]")
        want = [NORMAL] + [b for b, _w, _k in MISUSES.values()]
        if sorted(self.benches) != sorted(want):
            raise MisuseError(f"{path} has benches {', '.join(self.benches) or 'none'}, not "
                              f"{', '.join(want)}")

    def _visit(self, path, data, top):
        for c in data.get("corner", []):
            c = simruns.check_corner(c, path, "corner")
            self.corners[c["name"]] = c
        if top:
            self.benches = [b["name"] for b in data.get("bench", [])]


# ----------------------------------------------------------------------------------------------
# what a run left

def check_log(text, corner, benches):
    """Fail on a bench that printed no figures (an ngspice or post failure) or a cut-off log."""
    lines = text.splitlines()
    simruns.check_finished(lines)
    seen = set()
    for ln in lines:
        found = simruns.bench_line(ln, corner, benches)
        if found:
            if found[1]:
                raise MisuseError(f"bench {found[0]} ran at another point ({found[1]})")
            seen.add(found[0])
    simruns.check_seen(seen, benches)


NEEDED = {
    "static": ["mis_lp_gain", "mis_bp_gain", "mis_hp_dc_na", "mis_lp_dc_na", "mis_idd_ua",
               "mis_pvdd_uw", "mis_ppin_uw", "mis_power_uw", "max_power_uw"],
    "dynamic": ["on_lp_gain", "on_bp_gain", "mis_lp_gain", "mis_bp_gain", "mis_hp_dc_na",
                "mis_lp_dc_na", "mis_idd_ua", "mis_pvdd_uw", "mis_ppin_uw", "mis_power_uw",
                "after_lp_gain", "after_bp_gain", "after_hp_dc_na", "after_power_uw",
                "max_power_uw", "recovered", "rec_band_db"],
    "normal": ["on_lp_gain", "on_bp_gain", "on_hp_dc_na", "on_lp_dc_na", "on_idd_ua",
               "on_pvdd_uw", "on_ppin_uw", "on_power_uw", "f0_khz", "q"],
}


def check_figures(bench, kind, figs):
    missing = [n for n in NEEDED[kind] if n not in figs]
    if missing:
        raise MisuseError(f"{bench} printed no {', '.join(missing)}")
    if kind == "dynamic":
        if figs["recovered"] not in (0, 1):
            raise MisuseError(f"{bench}: recovered = {figs['recovered']:g}, not 0 or 1")
        if (figs["recovered"] == 1) != ("rec_us" in figs):
            raise MisuseError(f"{bench}: recovered = {figs['recovered']:g} "
                              f"{'without' if figs['recovered'] == 1 else 'with'} rec_us")


def load_corner(runs, name, conf, tree=None):
    """Record and figures {bench: {name: value}} of one corner's run; tree, when given, is the
    one that every corner must have run on."""
    try:
        with open(os.path.join(runs, name + ".json")) as fh:
            record = json.load(fh)
    except (OSError, ValueError) as err:
        raise MisuseError(f"{name}: no readable run record ({err}); run `make misuse`") from err
    if sorted(record.get("benches", [])) != sorted(conf.benches):
        raise MisuseError(f"{name}: ran {record.get('benches')}, not {conf.benches}")
    if record.get("exit") != 0:
        raise MisuseError(f"{name}: signoff sim exited {record.get('exit')}")
    if not record.get("tree_after"):
        raise MisuseError(f"{name}: the tree changed while it ran")
    if tree is not None and record["tree"]["sources"] != tree["sources"]:
        raise MisuseError(f"{name}: run on another tree than the other corners")
    try:
        with open(os.path.join(runs, name + ".log")) as fh:
            text = fh.read()
    except OSError as err:
        raise MisuseError(f"{name}: no log ({err})") from err
    check_log(text, name, conf.benches)
    record["netlists"] = netlists(text)
    kinds = {NORMAL: "normal", **{b: k for b, _w, k in MISUSES.values()}}
    figures = {}
    for bench in conf.benches:
        rundir = run_folder(os.path.join(runs, name), bench)
        check_deck(deck_conditions(os.path.join(rundir, "run.sp")), conf.corners[name], "corner")
        figs = read_figures(rundir, post_needed=True)
        check_figures(bench, kinds[bench], figs)
        figures[bench] = figs
    return record, figures


# ----------------------------------------------------------------------------------------------
# the document

def g(v):
    return f"{v:.3g}"


def span(values, fmt=g):
    lo, hi = min(values), max(values)
    return fmt(lo) if fmt(lo) == fmt(hi) else f"{fmt(lo)} to {fmt(hi)}"


def failures(key, figs):
    """Sentences: why a misuse's run fails the misuse rule (empty: it does not)."""
    out = []
    worst = max(figs["mis_power_uw"], figs["max_power_uw"])
    if worst > POWER_LIMIT_UW:
        out.append(f"draws {g(worst)} uW (limit {POWER_LIMIT_UW:g})")
    if MISUSES[key][2] == "dynamic" and figs["recovered"] != 1:
        out.append("not back within the band after the cause is removed")
    return out


def document(conf, names, loaded, command):
    recs = [loaded[c][0] for c in names]
    tree = recs[0]["tree"]
    fig = {c: loaded[c][1] for c in names}
    nrm = {c: fig[c][NORMAL] for c in names}
    mis = {k: {c: fig[c][b] for c in names} for k, (b, _w, _k) in MISUSES.items()}
    first = min(r["started"] for r in recs)
    last = max(r["finished"] for r in recs)
    band = mis["pdr_gnd"][names[0]]["rec_band_db"]

    def cell_pair(key, c, name, fmt=g):
        return f"{fmt(nrm[c][name.replace('mis_', 'on_')])} / {fmt(mis[key][c][name])}"

    L = [
        "# Hyad misuse runs",
        "",
        f"Generated by `{command}` from the runs of `make misuse` in build/misuse/; do not edit "
        "by hand. Outside CI: the architecture (section 4) and review R8 ask for the filter's "
        "behaviour when a pin is wired or driven wrongly.",
        "",
        f"Run: {first} to {last} (UTC), at commit {tree['commit'][:7]}"
        + (f" with uncommitted changes in {', '.join(tree['uncommitted'])}" if tree["uncommitted"]
           else " (clean tree)")
        + f". Each corner is one `signoff sim` of the benches "
        + ", ".join(f"`{b}`" for b in conf.benches)
        + f" on `{conf.path}` (signoff/hyad.toml with the misuse benches added), e.g.:",
        "",
        f"    {recs[0]['command']}",
        "",
        "Netlists, in signoff sim's words: " + "; ".join(sorted({r["netlists"] for r in recs}))
        + " (the VDTA core on its extraction). Every deck was checked to carry its corner's "
        "transistor and MIM sections, temperature and supply.",
        "",
        "## 1. Conditions",
        "",
        "Each misuse is a plain deck in benches/misuse/ on the fixture of every bench (photodiode "
        "30 nA with 2 pF between IN and PDR, IBIAS 100 nA through 1 Gohm with 1 pF, code pins "
        "through 10 kohm at mid code 8, QT = 01, outputs held at 0.55 V through 0 V senses), "
        "changed only where the misuse is, with a 2 nA tone at the nominal f0 of mid code at tt "
        "(48 kHz) on the photocurrent. Gains are each output's tone over the input's, by a fit "
        "over whole periods; DC figures are window means. Static misuses (PDR open, a pin open) "
        "hold for the whole 500 us record (window 400 to 500 us). The others are normal to "
        "300 us, misused from 300 to 900 us (window 700 to 900 us), and the cause is removed at "
        "900 us (1 us edges; window 2200 to 2400 us); a bench switch (1 ohm closed, 1 Tohm open) "
        "makes the misuse in the bench, never in the IP. Power is the supply's (IBIAS included) "
        "plus the power that the output holds deliver into the pins.",
        "",
        "| corner | transistors | supply (V) | temperature (C) | MIM |",
        "|---|---|---|---|---|",
    ]
    for c in names:
        k = conf.corners[c]
        L.append(f"| {c} | {k['process']} | {k['vdd']:g} | {k['temp']:g} | {k.get('cap', 'typ')} |")
    L += ["", "## 2. Normal figures", "",
          "The same fixture with no misuse (`misuse_normal`), at each corner: the figures that "
          "the misuse tables set beside theirs.", "",
          "| corner | f0 (kHz) | Q | LP gain at 48 kHz | BP gain at 48 kHz | HP DC (nA) | LP DC (nA) "
          "| supply (uA) | power (uW) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for c in names:
        n = nrm[c]
        L.append(f"| {c} | {g(n['f0_khz'])} | {g(n['q'])} | {g(n['on_lp_gain'])} | "
                 f"{g(n['on_bp_gain'])} | {g(n['on_hp_dc_na'])} | {g(n['on_lp_dc_na'])} | "
                 f"{g(n['on_idd_ua'])} | {g(n['on_power_uw'])} |")

    L += ["", "## 3. The filter under misuse", "",
          "LP and BP gains at the tone, and HP's and LP's DC currents, normal / under the "
          "misuse, one row per misuse and corner (the misuse window).", "",
          "| misuse | corner | LP gain | BP gain | HP DC (nA) | LP DC (nA) | IN (V) | PDR (V) |",
          "|---|---|---|---|---|---|---|---|"]
    for key, (_b, what, _k) in MISUSES.items():
        for c in names:
            m = mis[key][c]
            L.append(f"| {what} | {c} | {cell_pair(key, c, 'mis_lp_gain')} | "
                     f"{cell_pair(key, c, 'mis_bp_gain')} | {cell_pair(key, c, 'mis_hp_dc_na')} | "
                     f"{cell_pair(key, c, 'mis_lp_dc_na')} | {g(m['mis_vin_v'])} | "
                     f"{g(m['mis_vpdr_v'])} |")

    beyond = []
    for key, (_b, what, _k) in MISUSES.items():
        for c in names:
            m = mis[key][c]
            vdd = float(conf.corners[c]["vdd"])
            out = [f"{pin} at {g(m[n])} V" for pin, n in (("IN", "mis_vin_v"), ("PDR", "mis_vpdr_v"))
                   if not -0.05 <= m[n] <= vdd + 0.05]
            if out:
                beyond.append(f"{what} at {c} ({', '.join(out)})")
    if beyond:
        L += ["", "Past the supply: " + "; ".join(beyond) + ". The fixture's photodiode is an ideal "
              "current source with its 2 pF, so with nothing to carry its current it drives IN "
              "and PDR until a device's leakage does; a real photodiode's junction would "
              "forward-bias near its open-circuit voltage (a few tenths of a volt) first. These "
              "levels are the bench's, not the IP's."]

    L += ["", "## 4. Supply and power", "",
          f"Supply current and power, normal / under the misuse; 'pins' is the power that the "
          f"output holds deliver into the IP; 'peak' the largest one-period mean of the total "
          f"over the whole record. A misuse over {POWER_LIMIT_UW:g} uW fails.", "",
          "| misuse | corner | supply (uA) | supply power (uW) | pins (uW) | total (uW) | peak (uW) "
          "| verdict |",
          "|---|---|---|---|---|---|---|---|"]
    for key, (_b, what, _k) in MISUSES.items():
        for c in names:
            m = mis[key][c]
            over = max(m["mis_power_uw"], m["max_power_uw"]) > POWER_LIMIT_UW
            L.append(f"| {what} | {c} | {cell_pair(key, c, 'mis_idd_ua')} | "
                     f"{cell_pair(key, c, 'mis_pvdd_uw')} | {cell_pair(key, c, 'mis_ppin_uw')} | "
                     f"{cell_pair(key, c, 'mis_power_uw')} | {g(m['max_power_uw'])} | "
                     f"{'**fails: over 10 uW**' if over else 'within 10 uW'} |")

    L += ["", "## 5. Removal and recovery", "",
          f"Where the run removes the cause (at 900 us), the time from the removal until LP's and "
          f"BP's gains, period by period, stay within +-{band:g} dB of the same run's normal "
          f"window (200 to 300 us) to the end of the record (at least five periods), and the "
          f"figures at the end (2200 to 2400 us) against that window. The time is counted in "
          f"whole tone periods ({1e3 / 48:.3g} us). A filter not back in the band fails.", "",
          "| misuse | corner | back within +-1 dB after (us) | LP gain, end / normal | "
          "BP gain, end / normal | HP DC (nA), end / normal | power (uW), end |",
          "|---|---|---|---|---|---|---|"]
    for key, (_b, what, kind) in MISUSES.items():
        if kind != "dynamic":
            continue
        for c in names:
            m = mis[key][c]
            rec = g(m["rec_us"]) if m["recovered"] == 1 else "**not recovered**"
            L.append(f"| {what} | {c} | {rec} | {g(m['after_lp_gain'])} / {g(m['on_lp_gain'])} | "
                     f"{g(m['after_bp_gain'])} / {g(m['on_bp_gain'])} | "
                     f"{g(m['after_hp_dc_na'])} / {g(m['on_hp_dc_na'])} | "
                     f"{g(m['after_power_uw'])} |")

    L += ["", "## 6. Open code and trim pins", "",
          "Each code and trim pin left open in turn at mid code (F3 high, F2 to F0 low, QT = 01): "
          "its 10 kohm drive is opened before the operating point, so the pin's pull (hyad_pins) "
          "and its gates' leakage alone set its level. An open F3 should read 0, i.e. code 0; "
          "every other pin's default is its level at mid code. Level: the open pin at the "
          "operating point and its mean over the window; f0 and Q open / driven (normal).", "",
          "| pin | default | corner | level (V) | level at the end (V) | f0 open / driven (kHz) "
          "| Q open / driven | power (uW) |",
          "|---|---|---|---|---|---|---|---|"]
    for pin, dflt in FLOATS:
        for c in names:
            m = mis[pin.lower() + "_float"][c]
            for n in ("pin_level_v", "mis_vpin_v", "f0_khz", "q"):
                if n not in m:
                    raise MisuseError(f"{c}: misuse_{pin.lower()}_float printed no {n}")
            L.append(f"| {pin} | {dflt} | {c} | {g(m['pin_level_v'])} | {g(m['mis_vpin_v'])} | "
                     f"{g(m['f0_khz'])} / {g(nrm[c]['f0_khz'])} | {g(m['q'])} / "
                     f"{g(nrm[c]['q'])} | {g(m['mis_power_uw'])} |")

    L += ["", "## 7. Pins under misuse", "",
          "Each pin of the top cell `hyad` with its behaviour under misuse, from the runs above "
          "(ranges over tt, ss and ff); a pin with no misuse run says so.", "",
          "| pin | under misuse |", "|---|---|"]
    L += [f"| {p} | {t} |" for p, t in pin_rows(names, nrm, mis)]

    fails = [(MISUSES[k][1], c, s) for k in MISUSES for c in names for s in failures(k, mis[k][c])]
    L += ["", "## 8. Failures", ""]
    if fails:
        L += ["These misuse runs fail the misuse rule (over 10 uW, or a filter left dead); each has a note with its cause in the design "
              "notes.", ""]
        L += [f"- {what}, {c}: {s}." for what, c, s in fails]
    else:
        L += ["No misuse draws more than 10 uW, and every filter is back within the band after "
              "its cause is removed."]
    return "\n".join(L) + "\n"


def pin_rows(names, nrm, mis):
    def rng(key, name, fmt=g):
        return span([mis[key][c][name] for c in names], fmt)

    def each(vals, unit):
        return " / ".join(g(v) for v in vals) + f" {unit} ({' / '.join(names)})"

    def nrng(name):
        return span([nrm[c][name] for c in names])

    def rec(key):
        ok = [mis[key][c] for c in names if mis[key][c]["recovered"] == 1]
        if len(ok) != len(names):
            bad = ", ".join(c for c in names if mis[key][c]["recovered"] != 1)
            return f"not back within the band at {bad}"
        return f"back within +-1 dB {span([m['rec_us'] for m in ok])} us after"

    po, pg, ib, am = (mis[k] for k in ("pdr_open", "pdr_gnd", "ibias_open", "amb_step"))
    hp_ua = [-pg[c]["mis_hp_dc_na"] / 1e3 for c in names]
    return [
        ("VDD", "supply, 1.08 to 1.32 V (the corners); no misuse run."),
        ("VSS", "ground; no misuse run."),
        ("IBIAS", f"open (its 1 pF alone): the filter is dead (LP gain "
                  f"{rng('ibias_open', 'mis_lp_gain')}, BP {rng('ibias_open', 'mis_bp_gain')}); "
                  f"supply {each([ib[c]['mis_idd_ua'] for c in names], 'uA')}, HP "
                  f"{rng('ibias_open', 'mis_hp_dc_na')} nA, LP {rng('ibias_open', 'mis_lp_dc_na')} "
                  f"nA; nothing carries the photocurrent, so IN and PDR go where the bench's ideal "
                  f"photodiode drives them (section 3). Reconnected: {rec('ibias_open')}."),
        ("IN", f"ambient 300 nA (ten times the specified 30): LP carries "
               f"{rng('amb_step', 'mis_lp_dc_na')} nA and loses the tone (gain "
               f"{rng('amb_step', 'mis_lp_gain')}), BP gain {rng('amb_step', 'mis_bp_gain')} "
               f"(normal {nrng('on_bp_gain')}), HP {rng('amb_step', 'mis_hp_dc_na')} nA, power "
               f"{rng('amb_step', 'mis_power_uw')} uW. Back to 30 nA: {rec('amb_step')}."),
        ("PDR", f"open with the photodiode's anode at VSS (the documented wiring): LP and BP work "
                f"(gains {rng('pdr_open', 'mis_lp_gain')} and {rng('pdr_open', 'mis_bp_gain')}, "
                f"f0 {rng('pdr_open', 'f0_khz')} kHz); HP is invalid, {rng('pdr_open', 'mis_hp_dc_na')} "
                f"nA DC; power {rng('pdr_open', 'mis_power_uw')} uW. Tied to VSS: do not: "
                f"{span(hp_ua)} uA flow into the HP pin from its load (total "
                f"{rng('pdr_gnd', 'mis_power_uw')} uW), LP and BP keep working (gains "
                f"{rng('pdr_gnd', 'mis_lp_gain')}, {rng('pdr_gnd', 'mis_bp_gain')}); released, "
                f"{rec('pdr_gnd')}."),
        ("LP", "held at 0.55 V in every run; open or shorted not run."),
        ("BP", "held at 0.55 V in every run; open or shorted not run."),
        ("HP", f"held at 0.55 V in every run; with PDR tied to VSS it sinks {span(hp_ua)} uA "
               f"from its load (see PDR); open or shorted not run."),
        ("LPX", "held at 0.55 V in every run; open or shorted not run."),
    ] + [(pin, float_row(pin, dflt, names, nrm, mis)) for pin, dflt in FLOATS]


def float_row(pin, dflt, names, nrm, mis):
    m = [mis[pin.lower() + "_float"][c] for c in names]
    levels = " / ".join(g(x["pin_level_v"]) for x in m) + f" V ({' / '.join(names)})"
    return (f"open: reads {dflt} (pulled {'up' if dflt else 'down'} in hyad_pins); at mid code it "
            f"sits at {levels}, f0 {' / '.join(g(x['f0_khz']) for x in m)} kHz against "
            f"{' / '.join(g(nrm[c]['f0_khz']) for c in names)} kHz driven, power "
            f"{span([x['mis_power_uw'] for x in m])} uW.")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", default="benches/misuse.toml")
    ap.add_argument("--runs", default="build/misuse")
    ap.add_argument("--doc", default="docs/misuse.md")
    args = ap.parse_args(argv)
    command = "python3 benches/misuse/table.py" + "".join(
        f" {a}" for a in (argv if argv is not None else sys.argv[1:]))
    runs = os.path.join(ROOT, args.runs)
    try:
        conf = Config(ROOT, args.config)
        names = list(conf.corners)
        loaded = {}
        tree = None
        for c in names:
            loaded[c] = load_corner(runs, c, conf, tree)
            tree = tree or loaded[c][0]["tree"]
        text = document(conf, names, loaded, command)
    except MisuseError as err:
        print(f"misuse table: {err}", file=sys.stderr)
        return 1
    with open(os.path.join(ROOT, args.doc), "w") as fh:
        fh.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
