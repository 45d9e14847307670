#!/usr/bin/env python3
"""Margin tables from two sign-off runs."""

import argparse
import csv
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ["signoff/pll.limits.toml", "signoff/pll.toml"]
# the first divide-by-2 leads the wire table
FIRST = ("div2_fmax", "div2_fmin", "div2_duty_low", "div2_duty_high")
# what each bench's figures come from
SOURCES = {"ring": "schematic", "div2": "schematic", "div2_mc": "schematic", "divn": "schematic",
           "pfd_cp": "schematic", "cycles": "schematic", "lock_tt": "schematic",
           "lock": "schematic", "model": "model", "logic": "RTL", "flow": "routed logic"}
# rows that hold the model against the transistor loop
BOTH = {"model_error_pct": "model and schematic", "model_gain": "model and schematic"}


def rows():
    """Every [[spec]] row of the limits and of the project's configuration, in file order."""
    found = []
    for name in LIMITS:
        data = tomllib.loads((ROOT / name).read_text())
        found += data.get("spec", [])
    first = [row for name in FIRST for row in found if row["name"] == name]
    return first + [row for row in found if row["name"] not in FIRST]


def values(run):
    """Figures of a run by row and place, from the sign-off's values table."""
    path = pathlib.Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"margins: {path} was not written")
    table = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError as error:
                raise SystemExit(f"margins: {path}: unparsed value {record['value']!r}") from error
            table.setdefault(record["row"], {})[record["where"]] = value
    return table


def margin(row, value):
    """Distance from the nearer limit on the passing side; negative where the row is missed."""
    sides = []
    if "max" in row:
        sides.append(row["max"] - value)
    if "min" in row:
        sides.append(value - row["min"])
    return min(sides)


def limit_text(row):
    unit = row.get("unit", "")
    if "max" in row and "min" in row:
        bound = f"{row['min']:g} to {row['max']:g}"
    else:
        bound = f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"
    text = f"{bound} {unit}".strip()
    return text + " (stretch)" if row.get("stretch") else text


def number(value):
    return f"{value:.4g}"


def worst(row, figures):
    """The place of least margin, its figure and margin."""
    if not figures:
        return None
    where = min(figures, key=lambda place: margin(row, figures[place]))
    return where, figures[where], margin(row, figures[where])


def table(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(),
           rule]
    out += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
            for line in lines]
    out.append(rule)
    return "\n".join(out)


def wire_table(nominal, double):
    """Every figure at nominal and doubled wire loads at each place, with both margins."""
    lines = []
    for row in rows():
        name = row["name"]
        places = sorted(set(nominal.get(name, {})) | set(double.get(name, {})))
        if not places:
            lines.append([name, limit_text(row), "", "not measured", "", "not measured", ""])
        for place in places:
            cells = [name, limit_text(row), place]
            for run in (nominal, double):
                value = run.get(name, {}).get(place)
                cells += (["not measured", ""] if value is None
                          else [number(value), number(margin(row, value))])
            lines.append(cells)
    return table(["Row", "Limit", "Where", "Nominal", "Margin", "Doubled", "Margin"], lines)


def margin_table(nominal, double):
    """Each row's worst place and margin at nominal and doubled wire loads."""
    lines = []
    for row in rows():
        name = row["name"]
        cells = [name, limit_text(row)]
        for run in (nominal, double):
            found = worst(row, run.get(name, {}))
            cells += (["not measured", "", ""] if found is None
                      else [number(found[1]), found[0], number(found[2])])
        lines.append(cells)
    return table(["Row", "Limit", "Nominal", "Worst at", "Margin", "Doubled", "Worst at",
                  "Margin"], lines)


def source(row):
    """Where a row's figure comes from, and the bench that prints it."""
    bench, figure = row["figure"].split(".", 1)
    if bench not in SOURCES:
        raise SystemExit(f"margins: no source known for bench {bench!r} of row {row['name']}")
    return BOTH.get(figure, SOURCES[bench]), bench


def release_table(nominal):
    """Each row's worst figure, its margin, its source and the bench that made it."""
    lines = []
    for row in rows():
        name = row["name"]
        kind, bench = source(row)
        found = worst(row, nominal.get(name, {}))
        cells = [name, limit_text(row)]
        cells += (["not measured", "", ""] if found is None
                  else [number(found[1]), found[0], number(found[2])])
        lines.append(cells + [kind, bench])
    return table(["Row", "Limit", "Figure", "Worst at", "Margin", "Source", "Bench"], lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", required=True, help="sign-off folder at nominal wire loads")
    parser.add_argument("--nominal-label", required=True, help="the nominal run, for the note")
    parser.add_argument("--double", help="sign-off folder with wire=double, for the wire tables")
    parser.add_argument("--double-label", help="the doubled run, for the note")
    args = parser.parse_args()
    nominal = values(args.nominal)

    # write the release table from the nominal run alone
    note = f".. Generated by doc/margins.py from {args.nominal_label}; do not edit.\n\n"
    path = ROOT / "doc" / "release_table.rst"
    path.write_text(note + release_table(nominal) + "\n")
    print(f"margins: wrote {path}")
    if not args.double:
        return

    # write the wire tables from both runs
    if not args.double_label:
        raise SystemExit("margins: --double needs --double-label")
    double = values(args.double)
    note = (f".. Generated by doc/margins.py from {args.nominal_label} (nominal wire loads) "
            f"and {args.double_label} (doubled wire loads); do not edit.\n\n")
    for name, text in (("wire_double_table.rst", wire_table(nominal, double)),
                       ("margins_table.rst", margin_table(nominal, double))):
        path = ROOT / "doc" / name
        path.write_text(note + text + "\n")
        print(f"margins: wrote {path}")


if __name__ == "__main__":
    main()
