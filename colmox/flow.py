"""Figures of the sequencer's OpenROAD flow, read from the reports of its final session."""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CLOCK = "clk"
RUN = Path("sky130hd/colmox_seq/base")

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SLACK_ROW = re.compile(rf"^(\S+)\s+({NUMBER})$")
CLOCK_ROW = re.compile(rf"^(\S+)\s+({NUMBER})(?:\s+{NUMBER})+$")
SECTION = re.compile(r"^(units|clocks|(setup|hold) (\S+))$")


class FlowError(RuntimeError):
    pass


def read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(metrics: str, drc: str) -> int:
    """Detailed routing's final violation count, which its DRC report must repeat."""
    try:
        count = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"the routing metrics have no final violation count ({error})") from None
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"the routing metrics give {count!r} violations")

    listed = sum(1 for line in drc.splitlines() if line.strip().startswith("violation type:"))
    if listed != count:
        raise FlowError(f"the routing metrics give {count} violations, the DRC report lists {listed}")
    return count


def timing_sections(report: str) -> dict:
    """Lines of the final timing report under each of its section titles."""
    sections = {}
    lines = None
    for line in report.splitlines():
        line = line.strip()
        if SECTION.match(line):
            if line in sections:
                raise FlowError(f"the timing report has two sections '{line}'")
            lines = sections[line] = []
        elif lines is None:
            if line:
                raise FlowError(f"the timing report begins with '{line}'")
        elif line and not line.startswith("---"):
            lines.append(line)
    return sections


def section(sections: dict, title: str, header: str) -> list:
    if title not in sections:
        raise FlowError(f"the timing report has no section '{title}'")
    lines = sections[title]
    if not lines or lines[0].split() != header.split():
        raise FlowError(f"section '{title}' of the timing report has no '{header}' table")
    if len(lines) == 1:
        raise FlowError(f"section '{title}' of the timing report is empty")
    return lines[1:]


def worst_slacks(sections: dict) -> dict:
    """Worst setup and hold slack over every path group and corner, in the report's unit."""
    worst = {}
    for check in ("setup", "hold"):
        slacks = []
        for corner in CORNERS:
            title = f"{check} {corner}"
            for line in section(sections, title, "Group Slack"):
                match = SLACK_ROW.match(line)
                if not match:
                    raise FlowError(f"section '{title}' of the timing report: '{line}' is no slack")
                slacks.append(float(match.group(2)))
        worst[check] = min(slacks)
    return worst


def time_unit_ns(sections: dict) -> float:
    scale = {"1ps": 1e-3, "1ns": 1.0}
    lines = sections.get("units", [])
    units = dict(line.split(None, 1) for line in lines if len(line.split()) == 2)
    if units.get("time") not in scale:
        raise FlowError(f"the timing report's time unit is {units.get('time')!r}, not ns or ps")
    return scale[units["time"]]


def clock_period(sections: dict, clock: str = CLOCK) -> float:
    periods = {}
    for line in section(sections, "clocks", "Clock Period Waveform"):
        match = CLOCK_ROW.match(line)
        if not match:
            raise FlowError(f"the timing report's clock table has '{line}'")
        periods[match.group(1)] = float(match.group(2))
    if clock not in periods:
        raise FlowError(f"the timing report has no clock {clock}")
    return periods[clock]


def derate_pct(sdc: str) -> float:
    """The smallest derate, early or late, that the written SDC holds on any delay."""
    needed = {(side, kind, path, edge)
              for side in ("early", "late")
              for kind in ("cell_delay", "net_delay")
              for path in ("clock", "data")
              for edge in ("rise", "fall")}
    margins = []
    covered = set()
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split("[", 1)[0].split()
        flags = {word[1:] for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            raise FlowError(f"the written SDC has a derate without one factor: '{line}'")
        factor = float(values[0])
        sides = flags & {"early", "late"}
        if len(sides) != 1:
            raise FlowError(f"the written SDC has a derate that is neither early nor late: '{line}'")
        side = sides.pop()
        if "cell_check" in flags:
            continue
        margins.append(factor - 1 if side == "late" else 1 - factor)

        # Derates on named cells or instances can only lower the figure, never cover a delay
        if "[" in line:
            continue
        kinds = flags & {"cell_delay", "net_delay"} or {"cell_delay", "net_delay"}
        paths = flags & {"clock", "data"} or {"clock", "data"}
        edges = flags & {"rise", "fall"} or {"rise", "fall"}
        covered |= {(side, kind, path, edge) for kind in kinds for path in paths for edge in edges}

    missing = sorted(needed - covered)
    if missing:
        side, kind, path, edge = missing[0]
        raise FlowError(f"the written SDC has no {side} derate on {path} {kind.replace('_', ' ')}s "
                        f"({edge}), {len(missing)} such gaps in all")
    return round(100 * min(margins), 6)


def figures(work: Path) -> dict:
    reports = work / "reports" / RUN
    sections = timing_sections(read(reports / "6_colmox_timing.rpt"))
    unit = time_unit_ns(sections)
    worst = worst_slacks(sections)
    return {
        "route_violations": route_violations(read(work / "logs" / RUN / "5_2_route.json"),
                                             read(reports / "5_route_drc.rpt")),
        "setup_slack_ns": unit * worst["setup"],
        "hold_slack_ns": unit * worst["hold"],
        "derate_pct": derate_pct(read(reports / "6_colmox_timing.sdc")),
        "period_ns": unit * clock_period(sections),
    }


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m colmox.flow WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(Path(argv[0]))
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {round(value, 6)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
