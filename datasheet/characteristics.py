#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# characteristics.py  the datasheet's electrical characteristics, from a signoff run
# ------------------------------------------------------------------------------
"""Usage: python3 datasheet/characteristics.py VALUES CONFIG --run NAME [--doc DOC]

VALUES is the spec/values.csv that `signoff run` leaves (row, where, value, unit, netlist), CONFIG
the configuration (signoff/hyad.toml) whose [[spec]] rows, with those of the files it includes,
give each row's limits, unit and words. The channel hyad4's rows (named ch_...) make a table of
their own.  For every row the worst value over the corners is the one
with the least margin to its limits (the lowest for a row with a minimum alone, the highest for one
with a maximum alone).  Prints the markdown tables, or with --doc rewrites the lines between
'<!-- characteristics.py begin -->' and '<!-- characteristics.py end -->' of DOC (the filter's
rows) and between '<!-- characteristics.py channel begin -->' and '<!-- characteristics.py
channel end -->' (the channel's, when the configuration has any).

A row of the configuration with no value is printed as not measured; a value whose row is not in
the configuration, a missing file, an unparsed value or a missing marker fails with exit 2.
"""

import argparse
import csv
import math
import os
import sys
import tomllib

BEGIN = "<!-- characteristics.py begin -->"
END = "<!-- characteristics.py end -->"
CH_BEGIN = "<!-- characteristics.py channel begin -->"
CH_END = "<!-- characteristics.py channel end -->"
CH = "ch_"            # the channel hyad4's rows

# where each row's figure comes from; every other row simulates the whole macro's extraction
SOURCE = {
    "mid_noise": "hyad_mid alone, extracted",
    "pdr_rin": "hyad_pdr alone, extracted",
    "dac_range": "hyad_dac alone, extracted",
    "dac_step": "hyad_dac alone, extracted",
    "model": "model against the whole macro, extracted",
}
WHOLE = "whole macro, extracted"
CHANNEL = "channel hyad4, extracted"


class TableError(Exception):
    pass


def rows_of(config, seen=None):
    """[[spec]] rows of CONFIG and its includes, in order; paths relative to the project root."""
    seen = seen or set()
    if not os.path.isfile(config):
        raise TableError(f"{config}: no such file")
    if config in seen:
        raise TableError(f"{config}: included twice")
    seen.add(config)
    with open(config, "rb") as fh:
        try:
            doc = tomllib.load(fh)
        except tomllib.TOMLDecodeError as exc:
            raise TableError(f"{config}: {exc}")
    out = []
    inc = doc.get("include")
    for path in ([inc] if isinstance(inc, str) else inc or []):
        out += rows_of(path, seen)
    for spec in doc.get("spec", []):
        if "name" not in spec or ("min" not in spec and "max" not in spec):
            raise TableError(f"{config}: a [[spec]] without a name or a limit")
        out.append(spec)
    return out


def netlists_of(path):
    """{row: set of the netlist column's words} from values.csv ("schematic" under --schematic)."""
    with open(path, newline="") as fh:
        out = {}
        for r in csv.DictReader(fh):
            out.setdefault(r["row"], set()).add((r.get("netlist") or "").strip())
    return out


def source(name, netlists):
    """Where the row's figure comes from: its block or the whole macro, extracted, unless a value
    of the run was simulated on the schematic."""
    s = SOURCE.get(name, CHANNEL if name.startswith(CH) else WHOLE)
    if name == CH + "model":
        s = "model against the channel hyad4, extracted"
    return s.replace("extracted", "schematic") if "schematic" in netlists.get(name, ()) else s


def values_of(path):
    """{row: [(where, value)]} from values.csv."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as fh:
        rd = csv.DictReader(fh)
        if rd.fieldnames is None or not {"row", "where", "value"} <= set(rd.fieldnames):
            raise TableError(f"{path}: header must hold row, where, value")
        out = {}
        for num, r in enumerate(rd, start=2):
            try:
                v = float(r["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: line {num}: unparsed value {r['value']!r}")
            if not math.isfinite(v):
                raise TableError(f"{path}: line {num}: value {v}")
            out.setdefault(r["row"], []).append((r["where"], v))
    return out


def margin(spec, v):
    m = math.inf
    if "min" in spec:
        m = min(m, v - spec["min"])
    if "max" in spec:
        m = min(m, spec["max"] - v)
    return m


def worst(spec, vals):
    """(where, value) of least margin; ties keep the first."""
    return min(vals, key=lambda wv: margin(spec, wv[1]))


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    return f"<= {spec['max']:g}" if "max" in spec else f">= {spec['min']:g}"


def table(config, values, run, channel=False):
    """The filter's rows, or with channel the channel's (ch_...)."""
    specs = [s for s in rows_of(config) if s["name"].startswith(CH) == channel]
    vals = values_of(values)
    nets = netlists_of(values)
    names = {s["name"] for s in rows_of(config)}
    stray = sorted(set(vals) - names)
    if stray:
        raise TableError(f"{values}: rows not in {config}: {', '.join(stray)}")
    lines = [f"From `{run}`; values.csv of that run, worst corner of each row (least margin).",
             "",
             "| row | what | limit | unit | worst | where | range over corners | source | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for s in specs:
        n = s["name"]
        kind = " (stretch)" if s.get("stretch") else ""
        if n not in vals:
            lines.append(f"| {n} | {s.get('about', '')} | {limit_text(s)} | {s.get('unit', '')}"
                         f" | none | | | {source(n, nets)} | not measured{kind} |")
            continue
        where, v = worst(s, vals[n])
        lo = min(x for _, x in vals[n])
        hi = max(x for _, x in vals[n])
        status = ("met" if margin(s, v) >= 0 else "missed") + kind
        span = f"{lo:.4g} to {hi:.4g}" if len(vals[n]) > 1 else ""
        lines.append(f"| {n} | {s.get('about', '')} | {limit_text(s)} | {s.get('unit', '')}"
                     f" | {v:.4g} | {where} | {span} | {source(n, nets)} | {status} |")
    return "\n".join(lines)


def rewrite(doc, text, begin=BEGIN, end=END):
    if not os.path.isfile(doc):
        raise TableError(f"{doc}: no such file")
    with open(doc) as fh:
        body = fh.read()
    if body.count(begin) != 1 or body.count(end) != 1 or body.index(begin) > body.index(end):
        raise TableError(f"{doc}: needs one '{begin}' line before one '{end}' line")
    head, rest = body.split(begin)
    _, tail = rest.split(end)
    with open(doc, "w") as fh:
        fh.write(f"{head}{begin}\n{text}\n{end}{tail}")


def main(argv):
    ap = argparse.ArgumentParser(prog="characteristics.py", description=__doc__.splitlines()[0])
    ap.add_argument("values")
    ap.add_argument("config")
    ap.add_argument("--run", required=True)
    ap.add_argument("--doc")
    a = ap.parse_args(argv)
    text = table(a.config, a.values, a.run)
    has_ch = any(s["name"].startswith(CH) for s in rows_of(a.config))
    ch_text = table(a.config, a.values, a.run, channel=True) if has_ch else None
    if a.doc:
        rewrite(a.doc, text)
        if ch_text is not None:
            rewrite(a.doc, ch_text, CH_BEGIN, CH_END)
    else:
        print(text)
        if ch_text is not None:
            print()
            print(ch_text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TableError as exc:
        sys.stderr.write(f"characteristics.py: error: {exc}\n")
        sys.exit(2)
