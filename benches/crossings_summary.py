"""doc/crossings.rst from the figures and row table that signoff sim wrote for benches/crossings.toml."""

import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import read_figures


class SummaryError(ValueError):
    pass


SCHEMATIC = " on the schematic"


def read_config(path, root=None):
    """Rows and drawn cells of a configuration and of everything it includes, and its own corners (the crossings)."""
    path = Path(path)
    root = Path.cwd() if root is None else Path(root)
    config = {"rows": {}, "crossings": [], "drawn": []}

    def visit(file, own):
        if not file.is_file():
            raise SummaryError(f"{file} is missing")
        try:
            data = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as error:
            raise SummaryError(f"{file}: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            visit(root / include, False)
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise SummaryError(f"{file}: a [[spec]] without name or figure")
            config["rows"][row["name"]] = row
        if own:
            config["crossings"] += data.get("corner", [])
        config["drawn"] += [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]

    visit(path, True)
    if not config["crossings"]:
        raise SummaryError(f"{path} adds no corner of its own")
    return config


def read_values(path, crossings):
    """{row: {corner: [value in the order printed]}}; every line must be at one of the crossings."""
    values = {}
    for number, row, where, value in read_figures(path, SummaryError):
        corner = where.split(" ")[0]
        if corner not in crossings:
            raise SummaryError(f"{path}:{number}: {where!r} is not at a crossing")
        values.setdefault(row, {}).setdefault(corner, []).append(value)
    if not values:
        raise SummaryError(f"{path} holds no figures")
    return values


def read_status(path):
    """{row description: (limit, worst, where, status)} from signoff's table.md."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise SummaryError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    wanted = ("Row", "Limit", "Worst", "Unit", "Where", "Status")
    if not set(wanted) <= set(header):
        raise SummaryError(f"{path}: the header lacks {', '.join(sorted(set(wanted) - set(header)))}")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise SummaryError(f"{path}: {line!r} has {len(cells)} cells, expected {len(header)}")
        entry = dict(zip(header, cells))
        limit = f"{entry['Limit']} {entry['Unit']}".strip()
        worst = f"{entry['Worst']} {entry['Unit']}".strip()
        status[entry["Row"]] = (limit, worst, entry["Where"], entry["Status"].removesuffix(SCHEMATIC))
    if not status:
        raise SummaryError(f"{path} holds no rows")
    return status


def read_pending(path):
    """{row: reason} for the NAME:spec:ROW lines of a pending list, and for the project's own
    crossing_ROW lines, which hold a row missed at a crossing but met at the four corners."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path} is missing")
    pending = {}
    for line in path.read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            pending[parts[2]] = reason.strip()
        elif len(parts) == 1 and key.startswith("crossing_"):
            pending[key[len("crossing_"):]] = reason.strip()
    return pending


def number(value):
    return f"{value:.4g}"


def rows(config, values, status):
    """One entry a row: name, figure, values at each crossing, limit, worst, where and status."""
    entries = []
    crossings = [corner["name"] for corner in config["crossings"]]
    for name, by_corner in values.items():
        row = config["rows"].get(name)
        if row is None:
            raise SummaryError(f"row {name} is not in the configuration")
        about = row.get("about", name)
        if about not in status:
            raise SummaryError(f"row {name} ({about!r}) has no line in the row table")
        cells = [", ".join(map(number, by_corner[corner])) if corner in by_corner else "no value" for corner in crossings]
        entries.append((name, row["figure"], cells, *status[about]))
    return entries


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *body]:
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def corner_table(corners):
    body = [[corner["name"], corner.get("process", ""), f"{corner['vdd']:g}", f"{corner['temp']:g}",
             corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corners]
    return list_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "rppd", "cap_cmim"], body)


def page(config, entries, pending, command, revision):
    crossings = [corner["name"] for corner in config["crossings"]]
    if config["drawn"]:
        netlists = (f"The blocks drawn so far ({' and '.join(config['drawn'])}) are simulated from their extracted layouts,"
                    " and every other block from its schematic.")
    else:
        netlists = "Every block is simulated from its schematic."
    figures = list_table(["Row", "Figure", *crossings, "Limit", "Status"],
                         [[name, f"``{figure}``", *cells, limit, result] for name, figure, cells, limit, _, _, result in entries])
    misses = []
    for name, _, _, limit, worst, where, result in entries:
        # a stretch row, or one on the schematic, reads "met on the schematic (stretch)" and the like
        if result == "met" or result.startswith("met "):
            continue
        reason = pending.get(name, "").rstrip(".")
        cause = f' The pending list gives its cause as "{reason}".' if reason else " The pending list gives no cause for it."
        seen = f"reads {worst} at {where} against {limit}" if worst else f"is {result}"
        misses.append(f"{name} {seen}.{cause}")
    text = [
        "Crossings",
        "=========",
        "",
        "The four sign-off corners take fast transistors only at the highest supply, and slow",
        "transistors cold only with slow passives. The crossings below are combinations at the ends of",
        "the specification's ranges that those corners leave out. Each block's shortest testbench is run",
        "once at each crossing, without mismatch, against the rows of the specification. CI does not",
        "run the crossings.",
        "",
        corner_table(config["crossings"]),
        "",
        netlists,
        "",
        "Results",
        "-------",
        "",
        "This page is generated by benches/crossings_summary.py (make crossings) from the run",
        f"``{command}`` at revision {revision}.",
        "",
        "The cmfb bench gives op-amp 1's common-mode loop first and op-amp 2's second. The startup",
        "bench gives the supply ramps of 1, 10 and 100 us in that order.",
        "",
        figures,
        "",
    ]
    if misses:
        text += ["Misses", "------", ""] + ["\n\n".join(misses), ""]
    return "\n".join(text)


def main():
    if len(sys.argv) != 6:
        sys.exit("usage: crossings_summary.py SPEC_DIR CONFIG PENDING COMMAND REVISION")
    spec, config_path, pending_path, command, revision = sys.argv[1:]
    config = read_config(config_path)
    values = read_values(Path(spec) / "values.csv", {corner["name"] for corner in config["crossings"]})
    entries = rows(config, values, read_status(Path(spec) / "table.md"))
    print(page(config, entries, read_pending(pending_path), command, revision), end="")


if __name__ == "__main__":
    try:
        main()
    except SummaryError as error:
        sys.exit(f"crossings_summary: {error}")
