#!/usr/bin/env python3
"""Table of every row with its limit, its figure at each corner and its source, from a signoff run."""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
# by figure, or by bench for all its figures
SOURCES = {
    "model_sndr": "model, parameters from block runs on the drawn cells' extraction",
    "adc_dc.agree_lsb": "model against the transistors",
    "logic": "RTL in Icarus around the model",
    "logic_cosim": "RTL in d_cosim",
    "flow": "routed netlist, OpenSTA",
    "logic_power": "routed netlist on the standard-cell SPICE",
}
MIXED = "drawn cells extracted, the others from their schematics"
# conditions of a figure that its row's name and limit do not give, by figure
NOTES = {
    "bias_start.start_us": "Bias cell alone into a two-diode load. In the converter, the amplifier's bias, which "
    "this cell charges, settles later (rst_n under Timing in the datasheet).",
}


def rows(configuration):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    found = []
    data = tomllib.loads(Path(configuration).read_text())
    includes = data.get("include", [])
    for path in [includes] if isinstance(includes, str) else includes:
        found += rows(path)
    return found + data.get("spec", [])


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")
    return text + (" (stretch)" if row.get("stretch") else "")


def source(row, netlists=()):
    """Where a row's figure comes from; netlists are the run's verdicts for it ("schematic" while a
    cell of its bench is undrawn)."""
    bench = row["figure"].split(".")[0]
    for key in (row["figure"], bench):
        if key in SOURCES:
            return SOURCES[key]
    if netlists and all(netlist != "schematic" for netlist in netlists):
        return "extracted"
    return MIXED


def figures(values):
    """Row name to {where: worst value}: each corner's value, or the worst of a corner's samples; and
    row name to the netlists its verdicts were on."""
    table = {}
    netlists = {}
    for record in csv.DictReader(open(values)):
        where = record["where"].split(",")[0].split(" sample")[0]
        value = float(record["value"])
        cell = table.setdefault(record["row"], {})
        cell.setdefault(where, []).append(value)
        netlists.setdefault(record["row"], set()).add(record["netlist"])
    return table, netlists


def cell(values, row, corner):
    # Mismatch rows run their samples at the typical corner.
    if corner not in row.get("corners", ["tt"] if "samples" in row else CORNERS):
        return "-"
    if not values:
        return "not run"
    if len(values) == 1:
        return f"{values[0]:.4g}"
    if "statistic" in row:
        return f"{min(values):.4g} to {max(values):.4g} ({row['statistic']} of {row['samples']} samples)"
    worst = min(values) if "min" in row and "max" not in row else max(values, key=abs)
    return f"{worst:.4g} (worst of {len(values)} samples)"


def markdown(configuration, values):
    found, netlists = figures(values)
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source |", "|---" * (len(CORNERS) + 3) + "|"]
    notes = []
    for row in rows(configuration):
        measured = found.get(row["name"], {})
        corners = [cell(measured.get(corner, []), row, corner) for corner in CORNERS]
        name = row["name"]
        if row["figure"] in NOTES:
            notes.append(f"({len(notes) + 1}) {NOTES[row['figure']]}")
            name += f" ({len(notes)})"
        lines.append(f"| {name} | {limit(row)} | " + " | ".join(corners) + f" | {source(row, netlists.get(row['name'], ()))} |")

    # A blank line ends the table, or a note would read as its row.
    for note in notes:
        lines += ["", note]
    return "\n".join(lines) + "\n"


BEGIN = "<!-- results table, written by scripts/results_table.py -->\n"
END = "<!-- end of results table -->\n"


def write_into(document, text):
    """Replace the table between the two marker lines of a document."""
    content = Path(document).read_text()
    if content.count(BEGIN) != 1 or content.count(END) != 1:
        raise ValueError(f"{document}: expected one pair of result-table markers")
    head, rest = content.split(BEGIN)
    _, tail = rest.split(END)
    Path(document).write_text(head + BEGIN + text + END + tail)


def main():
    text = markdown(sys.argv[1], sys.argv[2])
    if len(sys.argv) > 3:
        for document in sys.argv[3:]:
            write_into(document, text)
    else:
        print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, IndexError) as error:
        sys.exit(f"results_table: {error}")
