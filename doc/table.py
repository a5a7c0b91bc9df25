"""Write the datasheet's table of results from a sign-off run's values.csv files."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- results: written by doc/table.py"
END = "<!-- end of results -->"

# Where each row's figure comes from
VIEWS = {
    "residual": "schematic, array extracted",
    "count_tt": "schematic, array extracted",
    "count": "schematic, array extracted",
    "channel_tt": "schematic, array extracted",
    "channel": "schematic, array extracted",
    "idac_wander": "schematic, array extracted",
    "idac_dnl": "schematic, array extracted",
    "idac_inl": "schematic, array extracted",
    "array_dnl": "extracted array",
    "array_inl": "extracted array",
    "ota_gain": "schematic",
    "ota_pm": "schematic",
    "vbuf_pm": "schematic",
    "wakeup": "schematic, array extracted",
    "reset_release": "schematic, array extracted",
    "wakeup_margin": "schematic, array extracted",
    "wake_top_below": "schematic, array extracted",
    "pd_current": "schematic, array extracted",
    "supply": "schematic, array extracted",
    "fbdac_source_tt": "schematic, array extracted",
    "fbdac_source": "schematic, array extracted",
    "fbdac_sink_tt": "schematic, array extracted",
    "fbdac_sink": "schematic, array extracted",
    "fbdac_source_samples": "schematic, array extracted, 20 mismatch samples",
    "fbdac_sink_samples": "schematic, array extracted, 20 mismatch samples",
    "noise": "schematic, array extracted, .noise estimate",
    "model_agreement": "model against the channel bench's transistors (schematic, array extracted)",
    "model_resistance_error": "model, block parameters at the corner",
    "seq_bench": "RTL in Icarus",
    "seq_checks": "RTL in Icarus",
    "seq_reset": "RTL in Icarus",
    "start_during_hold": "RTL in Icarus",
    "start_during_hold_checks": "RTL in Icarus",
    "flow_violations": "OpenROAD flow, sky130hd",
    "flow_setup": "OpenROAD flow, sky130hd",
    "flow_hold": "OpenROAD flow, sky130hd",
    "flow_derate": "OpenROAD flow, sky130hd",
    "flow_period": "OpenROAD flow, sky130hd",
}


class TableError(RuntimeError):
    pass


def read_values(path: Path) -> list:
    """Rows of a values.csv: (row, where, value, unit)."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(
                    reader.fieldnames):
                raise TableError(f"{path}: not a values table")
            rows = []
            for record in reader:
                try:
                    rows.append((record["row"], record["where"], float(record["value"]),
                                 record["unit"]))
                except (TypeError, ValueError):
                    raise TableError(f"{path}: bad line {record}") from None
    except FileNotFoundError:
        raise TableError(f"{path}: no such file") from None
    if not rows:
        raise TableError(f"{path}: no values")
    return rows


def read_limits(*paths: Path) -> dict:
    """Each [[spec]] row of the configurations and their includes, in file order."""
    limits = {}
    for path in paths:
        config = tomllib.loads(path.read_text())
        included = config.get("include")
        for name in [included] if isinstance(included, str) else included or []:
            limits.update(read_limits(ROOT / name))
        for spec in config.get("spec", []):
            limits[spec["name"]] = spec
    return limits


def worst(values: list, low=None, high=None) -> float:
    """The value nearest to failing its limits, or beyond them the furthest."""
    if not values:
        raise TableError("no values to pick from")
    if low is not None and high is not None:
        middle, half = (low + high) / 2, (high - low) / 2
        return max(values, key=lambda value: abs(value - middle) / half)
    if high is not None:
        return max(values)
    if low is not None:
        return min(values)
    raise TableError("a row with no limit")


def limit_text(spec: dict) -> str:
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    return f"at least {spec['min']:g}{unit}"


def corner_cell(entries: list, spec: dict) -> str:
    """The values of one row at one corner: each point of a sweep, or the worst sample."""
    samples = [value for where, value in entries if re.search(r"\bsample \d+$", where)]
    if samples:
        pick = worst(samples, spec.get("min"), spec.get("max"))
        return f"{pick:.5g} (worst of {len(samples)} samples)"
    return " / ".join(f"{value:.5g}" for _, value in entries)


def table(values: list, limits: dict) -> str:
    found = {}
    for row, where, value, _ in values:
        corner = where.split()[0]
        if corner not in CORNERS:
            raise TableError(f"row {row}: unknown corner in {where!r}")
        found.setdefault(row, {}).setdefault(corner, []).append((where, value))
    lines = ["| row | limit | tt | ss_cold | ff_hot | view |", "|---|---|---|---|---|---|"]
    for name, spec in limits.items():
        if name not in VIEWS:
            raise TableError(f"row {name} has no view")
        at = found.get(name, {})
        cells = [corner_cell(at[corner], spec) if corner in at else "" for corner in CORNERS]
        if not any(cells):
            cells[0] = "not measured"
        stretch = " (stretch)" if spec.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {VIEWS[name]} |")
    return "\n".join(lines)


def write_block(document: Path, text: str, label: str) -> None:
    content = document.read_text()
    start, end = content.find(BEGIN), content.find(END)
    if start < 0 or end < start:
        raise TableError(f"{document}: no results block")
    block = f"{BEGIN} from the {label}; do not edit -->\n\n{text}\n\n"
    document.write_text(content[:start] + block + content[end:])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 doc/table.py")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--label", required=True, help="the run, for example 'CI run of abc1234'")
    parser.add_argument("--document", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    try:
        values = (read_values(args.runs / "colmox" / "spec" / "values.csv")
                  + read_values(args.runs / "colmox_idac_array" / "spec" / "values.csv"))
        limits = read_limits(ROOT / "signoff" / "colmox.toml",
                             ROOT / "signoff" / "colmox_idac_array.toml")
        write_block(args.document, table(values, limits), args.label)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
