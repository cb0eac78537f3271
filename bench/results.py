"""Writes the README's table of results from whole signoff runs of the configurations."""

import argparse
import sys
from pathlib import Path

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings import RecordError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
START = "<!-- results: written by bench/results.py -->"
END = "<!-- end of results -->"

# View of a configuration's rows, and of the rows of benches that simulate something else.
CONFIG_VIEW = {
    "homrail": "extracted core, other blocks schematic",
    "core": "extracted hr_core",
    "hr_inpairs": "extracted hr_inpairs",
    "hr_gmeq": "extracted hr_gmeq",
}
BENCH_VIEW = {
    "model": "model against extracted core",
    "counter": "counter RTL around the model",
    "reset": "counter RTL",
    "flow": "routed counter",
    "rules": "drawn core GDS",
}
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Status", "View", "Run"]


# READING A CONFIGURATION

def spec_rows(config_path):
    """Row name to (about, bench, corners) for every [[spec]] of a configuration and its includes."""
    rows = {}
    pending = [config_path]
    while pending:
        path = pending.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"{path}: {error}") from None
        include = data.get("include")
        if include:
            pending.append(ROOT / include if not Path(include).is_absolute() else Path(include))
        for spec in data.get("spec", []):
            if "name" not in spec or "about" not in spec:
                raise RecordError(f"{path}: a [[spec]] without name or about")
            bench = spec.get("figure", "").split(".")[0]
            rows[spec["name"]] = (spec["about"], bench, spec.get("corners"))
    return rows


def table_rows(table_path):
    """The rows of signoff's table.md as dictionaries keyed by its header."""
    if not table_path.is_file():
        raise RecordError(f"no table at {table_path}")
    lines = [line.strip() for line in table_path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise RecordError(f"{table_path}: no row table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    wanted = {"Row", "Limit", "Worst", "Unit", "Where", "Status"}
    if not wanted <= set(header):
        raise RecordError(f"{table_path}: header lacks {', '.join(sorted(wanted - set(header)))}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise RecordError(f"{table_path}: a row with {len(cells)} cells: {line}")
        rows.append(dict(zip(header, cells)))
    return rows


# THE TABLE

def results(run, config_path, made):
    """One line of cells a row of the run, named by the configuration's own row names."""
    config = config_path.stem
    if config not in CONFIG_VIEW:
        raise RecordError(f"{config_path}: no view is known for this configuration")
    by_about = {}
    for name, (about, bench, corners) in spec_rows(config_path).items():
        by_about.setdefault(about, []).append((name, bench, corners))
    lines = []
    for row in table_rows(run / "spec" / "table.md"):
        found = by_about.get(row["Row"])
        if not found:
            raise RecordError(f"{run}: no row of {config_path} reads {row['Row']!r}")
        if len(found) > 1:
            # Rows that share an about differ by the corners they are judged at.
            corner = row["Where"].split(",")[0].strip()
            found = [entry for entry in found if entry[2] and corner in entry[2]]
            if len(found) != 1:
                raise RecordError(f"{config_path}: rows that share the about {row['Row']!r} "
                                  f"cannot be told apart at {corner}")
        name, bench, _ = found[0]
        view = BENCH_VIEW.get(bench, CONFIG_VIEW[config])
        lines.append([name, row["Limit"], row["Worst"], row["Unit"], row["Where"], row["Status"],
                      view, f"{made}, {config}"])
    if not lines:
        raise RecordError(f"{run}: the table has no row")
    return lines


def markdown(lines):
    out = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    out += ["| " + " | ".join(cells) + " |" for cells in lines]
    return "\n".join(out)


def replace_section(text, body):
    if text.count(START) != 1 or text.count(END) != 1:
        raise RecordError("the README needs exactly one results mark and its end")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    return f"{head}{START}\n\n{body}\n\n{END}{tail}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", type=Path,
                        help="signoff run folders, build/signoff/NAME for signoff/NAME.toml")
    parser.add_argument("--made", required=True, help="the run, as each row names it")
    args = parser.parse_args()
    try:
        lines = []
        for run in args.runs:
            lines += results(run, ROOT / "signoff" / f"{run.name}.toml", args.made)
        README.write_text(replace_section(README.read_text(), markdown(lines)))
    except RecordError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
