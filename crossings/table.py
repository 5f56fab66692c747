import csv
import sys
from datetime import date
from pathlib import Path

CORNERS = [
    ("ss_hot_low", "ss, 1.62 V, 125 C"),
    ("ff_hot_low", "ff, 1.62 V, 125 C"),
    ("ss_cold_high", "ss, 1.98 V, -40 C"),
    ("ff_cold_high", "ff, 1.98 V, -40 C"),
    ("sf_cold_low", "sf, 1.62 V, -40 C"),
    ("fs_cold_low", "fs, 1.62 V, -40 C"),
    ("ss_passives_low", "ss, 1.62 V, -40 C, R and C low"),
    ("ff_passives_high", "ff, 1.98 V, 125 C, R and C high"),
]

# The first paragraph names the day and the OTA of the run the table is written from; the OTA
# sentence is rewritten by hand with each new run of make crossings, as the misses below are.
HEAD = """Crossings
=========

The sign-off corners are tt, ss_cold (ss, 1.62 V, -40 C, R and C high) and ff_hot (ff, 1.98 V,
125 C, R and C low). Each block's benches were also run once at the crossings of process,
supply and temperature that these leave out, with int1 extracted and no mismatch, by
``make crossings`` (configuration ``crossings/papmod.toml``, which CI does not run) on {day}.
This file is written from that run by ``crossings/table.py``. The table is of the int1 OTA
before commit ae690d7, whose tail the CMFB set; the present OTA, with its tail mirrored from IB
and the CMFB on the sinks, has not been run at these crossings.

Each entry is the figure of the row at that crossing, with its unit and limit in the first
columns. A figure marked *missed* failed its row there. The offset row without mismatch
(``offset_nominal``, within 0.5 mV) exists only in the crossings configuration.

"""


FOOT = """
Misses
------

The bsw voltage stress (``switch_stress``) misses at the three crossings at 1.98 V, by up to
77 mV at -40 C, as it does at ff_hot. The int1 OTA's power (``ota_power``) misses at ff with R
and C high, as at ff_hot, since it depends on process and supply, not on the passives. Both rows
are pending with three recorded attempts each (Design failures), so no new row was added for
them here. Every other row is met at every crossing.

The first run of ``make crossings`` also found the OTA bench's power transient failing at its
first step at ss, 1.98 V, -40 C and at sf, 1.62 V, -40 C. The bench was mended (Design failures,
OTA bench failed its first transient step) and the table above is from the run after it.
"""


def read(folder):
    """Row name, about, limit, unit, worst figure and status of one crossing, in table order."""
    table = [line.strip().strip("|").split("|") for line in (folder / "table.md").read_text().splitlines()[2:]]
    values = list(csv.DictReader((folder / "values.csv").open()))
    names = []
    for value in values:
        if value["row"] not in names:
            names.append(value["row"])
    if len(names) != len(table):
        raise SystemExit(f"{folder}: {len(names)} rows in values.csv, {len(table)} in table.md")
    rows = {}
    for name, cells in zip(names, table):
        about, limit, worst, unit, _, _, _, status = (cell.strip() for cell in cells)
        rows[name] = (limit, unit, worst, status)
    return rows


def main(arguments):
    build = Path(arguments[0] if arguments else "build/crossings")
    target = Path(arguments[1] if len(arguments) > 1 else "doc/crossings.rst")
    results = {corner: read(build / corner / "spec") for corner, _ in CORNERS}
    names = list(results[CORNERS[0][0]])
    lines = [HEAD.format(day=date.today().isoformat())]
    for corner, words in CORNERS:
        lines.append(f"- ``{corner}``: {words}\n")
    lines.append("\n.. list-table::\n   :header-rows: 1\n\n")
    lines.append("   * - Row\n     - Limit\n" + "".join(f"     - ``{corner}``\n" for corner, _ in CORNERS))
    for name in names:
        limit, unit, _, _ = results[CORNERS[0][0]][name]
        lines.append(f"   * - ``{name}``\n     - {limit} {unit}\n")
        for corner, _ in CORNERS:
            _, _, worst, status = results[corner].get(name, ("", "", "not run", "not run"))
            mark = "" if status.startswith("met") else f" *{status.split(' ')[0]}*"
            lines.append(f"     - {worst}{mark}\n")
    lines.append(FOOT)
    target.write_text("".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
