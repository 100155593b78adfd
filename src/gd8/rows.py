"""Figures of our own benches against the specification's rows, where signoff cannot judge them.

Each row of the locked limits file whose figure belongs to the bench is looked up, and a
row whose figure the bench did not give, or gave outside its bounds, fails.
"""

import tomllib
from pathlib import Path


class RowError(Exception):
    pass


def rows(limits, bench):
    """The [[spec]] rows of the limits file whose figure is one of the bench's."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except FileNotFoundError:
        raise RowError(f"{limits}: limits file is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise RowError(f"{limits}: cannot be read ({error})") from None
    found = [row for row in data.get("spec", []) if str(row.get("figure", "")).startswith(f"{bench}.")]
    if not found:
        raise RowError(f"{limits}: no row names a figure of bench {bench}")
    return found


def judge(limits, bench, figures):
    """(lines, met) for every row of the bench, given its figures by name."""
    lines, met = [], True
    for row in rows(limits, bench):
        name = row["figure"].split(".", 1)[1]
        bounds = [f"{key} {row[key]:g}" for key in ("min", "max") if key in row]
        if name not in figures:
            lines.append(f"row {row['name']} missed: {row['figure']} was not measured")
            met = False
            continue
        value = figures[name]
        ok = row.get("min", value) <= value <= row.get("max", value)
        met = met and ok
        verdict = "met" if ok else "missed"
        lines.append(f"row {row['name']} {verdict}: {row['figure']} = {value:g} against {', '.join(bounds)}")
    return lines, met
