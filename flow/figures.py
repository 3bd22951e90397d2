"""vt_seq flow figures."""
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
KEYS = ("corner", "setup_slack_ns", "hold_slack_ns", "route_drc", "antennas",
        "cells", "area_um2")
COUNTS = ("route_drc", "antennas", "cells")


class FlowReportError(Exception):
    pass


def read_corner(path, corner):
    """Figures of one corner from the judge's "name value" lines."""
    if not os.path.isfile(path):
        raise FlowReportError(f"{path}: missing")
    figures = {}
    with open(path) as report:
        for number, line in enumerate(report, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 or words[0] not in KEYS or words[0] in figures:
                raise FlowReportError(f"{path}:{number}: unparsed line {line.strip()!r}")
            figures[words[0]] = words[1]
    missing = [key for key in KEYS if key not in figures]
    if missing:
        raise FlowReportError(f"{path}: no {', '.join(missing)}")
    if figures.pop("corner") != corner:
        raise FlowReportError(f"{path}: not the {corner} corner")
    for key, text in figures.items():
        try:
            value = int(text) if key in COUNTS else float(text)
        except ValueError:
            raise FlowReportError(f"{path}: {key} is {text!r}") from None
        if not math.isfinite(value):
            raise FlowReportError(f"{path}: {key} is {text!r}")
        figures[key] = value
    return figures


def read_synth(path):
    """Cell count and area of the synthesised netlist from Yosys's stat."""
    if not os.path.isfile(path):
        raise FlowReportError(f"{path}: missing")
    with open(path) as report:
        text = report.read()
    cells = re.findall(r"^\s*(\d+)\s+\S+\s+cells\s*$", text, re.M)
    area = re.findall(r"^\s*Chip area for module '\\?vt_seq': ([0-9.]+)\s*$", text, re.M)
    if len(cells) != 1 or len(area) != 1:
        raise FlowReportError(f"{path}: no single cell count and chip area")
    return int(cells[0]), float(area[0])


def figures(work):
    """Worst of the two corners, with each corner's own figures beside it."""
    corners = {c: read_corner(os.path.join(work, "judge", f"{c}.txt"), c) for c in CORNERS}
    synth_cells, synth_area = read_synth(
        os.path.join(work, "reports", "sky130hd", "vt_seq", "base", "synth_stat.txt"))
    slow, fast = corners["slow"], corners["fast"]
    if (slow["cells"], slow["area_um2"]) != (fast["cells"], fast["area_um2"]):
        raise FlowReportError("the corners judged different databases")
    out = {
        "violations": max(c["route_drc"] + c["antennas"] for c in corners.values()),
        "setup_slack_ns": min(c["setup_slack_ns"] for c in corners.values()),
        "hold_slack_ns": min(c["hold_slack_ns"] for c in corners.values()),
    }
    for name, c in corners.items():
        out[f"setup_slack_{name}_ns"] = c["setup_slack_ns"]
        out[f"hold_slack_{name}_ns"] = c["hold_slack_ns"]
    out["route_drc"] = max(slow["route_drc"], fast["route_drc"])
    out["antennas"] = max(slow["antennas"], fast["antennas"])
    out["cells"] = slow["cells"]
    out["area_um2"] = slow["area_um2"]
    out["synth_cells"] = synth_cells
    out["synth_area_um2"] = synth_area
    return out


def main(argv):
    work = argv[1] if len(argv) > 1 else os.path.join("build", "flow")
    try:
        result = figures(work)
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
