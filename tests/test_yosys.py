import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "lib"
LIBRARIES = sorted(BUILT.glob("*/*.lib"))
DESIGN = Path(__file__).parent / "cases" / "designs" / "clock_sinks.v"
TOP = "clock_sinks"
FLOP = "sky130_fd_sc_hd__dfrtp_4"

# One buffer and two gates instantiated, 3 bits of reset_q, 2 of enable_q and latch_q
HAND_COUNT = {
    "sky130_fd_sc_hd__clkbuf_8": 1,
    "sky130_fd_sc_hd__dfrtp_4": 3,
    "sky130_fd_sc_hd__edfxtp_1": 2,
    "sky130_fd_sc_hd__dlxtn_1": 1,
    "sky130_fd_sc_hd__dlclkp_4": 1,
    "sky130_fd_sc_hd__sdlclkp_2": 1,
}

# Yosys 0.69 warns on every inferred latch by default, always_latch included, so synth reports
# the intended latch as information. An accidental latch still shows in the cell count.
SCRIPT = """\
read_liberty -lib "{library}"
read_verilog "{design}"
synth -top {top} -latches info
dfflibmap -liberty "{library}"
check -assert
tee -o stat.txt stat -liberty "{library}"
"""

# The chip area line has six decimals, so half a unit in the last place
AREA_TOLERANCE = 0.5e-6


class YosysReportError(Exception):
    pass


# READERS

@dataclass
class Statistics:
    module: str
    cells: int | None = None
    counts: dict[str, int] = field(default_factory=dict)
    unknown_area: list[str] = field(default_factory=list)
    chip_area: float | None = None


NUMBER = r"\d+(?:\.\d+)?"
HEADING = re.compile(r"\d+\. Printing statistics\.")
MODULE = re.compile(r"=== (\S+) ===")
LEGEND = re.compile(r"\s*(?:\+-+Local Count, excluding submodules\.|\|\s+\+-Local Area, excluding submodules\."
                    r"|\|(?:\s+\|)?\s*)")
TALLY = re.compile(r"\s*\d+(?:\s+-)?\s(?:wires|wire bits|public wires|public wire bits|ports|port bits"
                   r"|memories|memory bits|processes)")
TOTAL = re.compile(rf"\s*(\d+)(?:\s+{NUMBER})?\scells")
CELL = re.compile(rf"\s*(\d+)(?:\s+(?:-|{NUMBER}))?\s{{3}}(\S+)")
UNKNOWN = re.compile(r"\s*Area for cell type (\S+) is unknown!")
CHIP = re.compile(rf"\s*Chip area for module '\\?(\S+)': ({NUMBER})")
SEQUENTIAL = re.compile(rf"\s*of which used for sequential elements: {NUMBER} \({NUMBER}%\)")


def read_stat(text: str) -> Statistics:
    statistics = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or HEADING.fullmatch(line) or LEGEND.fullmatch(line) or TALLY.fullmatch(line) \
                or SEQUENTIAL.fullmatch(line):
            continue
        if match := MODULE.fullmatch(line):
            if statistics is not None:
                raise YosysReportError(f"stat line {number}: second module {match[1]} after {statistics.module}")
            statistics = Statistics(match[1])
            continue
        if statistics is None:
            raise YosysReportError(f"stat line {number}: {line.strip()!r} before any module")
        if match := TOTAL.fullmatch(line):
            statistics.cells = int(match[1])
        elif (match := CELL.fullmatch(line)) and statistics.cells is not None:
            statistics.counts[match[2]] = int(match[1])
        elif match := UNKNOWN.fullmatch(line):
            statistics.unknown_area.append(match[1])
        elif (match := CHIP.fullmatch(line)) and match[1] == statistics.module:
            statistics.chip_area = float(match[2])
        else:
            raise YosysReportError(f"stat line {number}: unparsed {line.strip()!r}")

    if statistics is None:
        raise YosysReportError("stat report names no module")
    if statistics.cells is None:
        raise YosysReportError(f"stat report for {statistics.module} has no cells line")
    if sum(statistics.counts.values()) != statistics.cells:
        raise YosysReportError(f"stat report for {statistics.module} lists {sum(statistics.counts.values())} "
                               f"cells by type against {statistics.cells} in all")
    if statistics.chip_area is None:
        raise YosysReportError(f"stat report for {statistics.module} has no chip area")
    return statistics


def liberty_areas(path: Path, cells) -> dict[str, float]:
    text = path.read_text()
    starts = [(match.start(), match[1]) for match in re.finditer(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', text, re.M)]
    groups = {name: text[start:end] for (start, name), (end, _) in zip(starts, starts[1:] + [(len(text), "")])}
    areas = {}
    for cell in cells:
        if cell not in groups:
            raise YosysReportError(f"{path}: no cell {cell}")
        found = re.findall(rf"^\s*area\s*:\s*({NUMBER})\s*;", groups[cell], re.M)
        if len(found) != 1:
            raise YosysReportError(f"{path}: {len(found)} area lines in cell {cell}")
        areas[cell] = float(found[0])
    return areas


# CHECKS

def check_log(text: str) -> None:
    for number, line in enumerate(text.splitlines(), 1):
        if re.search("warning|error", line, re.I):
            raise YosysReportError(f"yosys log line {number}: {line.strip()}")
    if not re.search(r"^End of script\.", text, re.M):
        raise YosysReportError("yosys log does not reach the end of the script")


def check_mapping(statistics: Statistics, counts: dict[str, int], areas: dict[str, float]) -> None:
    if statistics.module != TOP:
        raise YosysReportError(f"stat report is for {statistics.module}, not {TOP}")
    internal = {cell: count for cell, count in statistics.counts.items() if cell.startswith("$")}
    if internal:
        raise YosysReportError(f"unmapped internal cells in {TOP}: {internal}")
    if statistics.unknown_area:
        raise YosysReportError(f"no Liberty area for {', '.join(statistics.unknown_area)}")
    if statistics.counts != counts:
        differences = {cell: (statistics.counts.get(cell, 0), counts.get(cell, 0))
                       for cell in sorted(set(statistics.counts) | set(counts))
                       if statistics.counts.get(cell, 0) != counts.get(cell, 0)}
        raise YosysReportError(f"cell count in {TOP} against hand count: {differences}")
    hand_area = sum(count * areas[cell] for cell, count in counts.items())
    if abs(statistics.chip_area - hand_area) > AREA_TOLERANCE:
        raise YosysReportError(f"chip area of {TOP} is {statistics.chip_area:.6f}, hand sum {hand_area:.6f}")


# MAPPING

def run_yosys(library: Path, folder: Path) -> tuple[str, str]:
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    script = folder / "map.ys"
    script.write_text(SCRIPT.format(library=library, design=DESIGN, top=TOP))
    result = subprocess.run([yosys, "-s", script.name], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    report = folder / "stat.txt"
    assert report.is_file(), f"yosys wrote no stat report\n{log}"
    return log, report.read_text()


@pytest.mark.parametrize("library", LIBRARIES or [None],
                         ids=lambda library: library.stem if library else "no-liberty")
def test_design_maps_onto_our_cells(library, tmp_path):
    assert library is not None, f"no Liberty under {BUILT}, make lib writes them"
    log, report = run_yosys(library, tmp_path)
    check_log(log)

    # Areas are read from the area lines of the Liberty under test
    check_mapping(read_stat(report), HAND_COUNT, liberty_areas(library, HAND_COUNT))


# REPORT CHECKS

# Stat report of yosys 0.69 for the design and the tt Liberty, with that Liberty's areas
REPORT = r"""
6. Printing statistics.

=== clock_sinks ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        | 
       15        - wires
       21        - wire bits
       15        - public wires
       21        - public wire bits
       13        - ports
       19        - port bits
        9  216.458 cells
        1   13.763   sky130_fd_sc_hd__clkbuf_8
        3   86.333   sky130_fd_sc_hd__dfrtp_4
        1    21.27   sky130_fd_sc_hd__dlclkp_4
        1   15.014   sky130_fd_sc_hd__dlxtn_1
        2   60.058   sky130_fd_sc_hd__edfxtp_1
        1   20.019   sky130_fd_sc_hd__sdlclkp_2

   Chip area for module '\clock_sinks': 216.457600
     of which used for sequential elements: 146.390400 (67.63%)

"""
AREAS = {
    "sky130_fd_sc_hd__clkbuf_8": 13.7632,
    "sky130_fd_sc_hd__dfrtp_4": 28.7776,
    "sky130_fd_sc_hd__edfxtp_1": 30.0288,
    "sky130_fd_sc_hd__dlxtn_1": 15.0144,
    "sky130_fd_sc_hd__dlclkp_4": 21.2704,
    "sky130_fd_sc_hd__sdlclkp_2": 20.0192,
}
LOG = """\
  mapped 2 $_DFFE_PP_ cells to \\sky130_fd_sc_hd__edfxtp_1 cells.
Found and reported 0 problems.

End of script. Logfile hash: e122ea6907, time: 0.05s, user: 0.04s, system: 0.03s, MEM: 32.77 MB peak
"""


def edited(old: str, new: str, text: str = REPORT) -> str:
    assert text.count(old) == 1
    return text.replace(old, new)


def test_report_and_log_pass():
    statistics = read_stat(REPORT)
    assert statistics.counts == HAND_COUNT
    assert statistics.chip_area == 216.4576
    check_mapping(statistics, HAND_COUNT, AREAS)
    check_log(LOG)


def test_unmapped_flop_fails():
    # Laid out as yosys prints a report with one cell of unknown area
    report = edited("        9  216.458 cells\n        1   13.763   sky130_fd_sc_hd__clkbuf_8\n"
                    "        3   86.333   sky130_fd_sc_hd__dfrtp_4\n",
                    "        9   187.68 cells\n        1        -   $_DFF_PN0_\n"
                    "        1   13.763   sky130_fd_sc_hd__clkbuf_8\n        2   57.555   sky130_fd_sc_hd__dfrtp_4\n")
    report = edited("\n   Chip area for module '\\clock_sinks': 216.457600",
                    "\n   Area for cell type $_DFF_PN0_ is unknown!\n\n"
                    "   Chip area for module '\\clock_sinks': 187.680000", report)
    statistics = read_stat(report)
    assert statistics.counts["$_DFF_PN0_"] == 1
    with pytest.raises(YosysReportError, match=r"unmapped internal cells in clock_sinks: \{'\$_DFF_PN0_': 1\}"):
        check_mapping(statistics, HAND_COUNT, AREAS)


def test_cell_without_area_fails():
    report = edited("\n   Chip area", "\n   Area for cell type sky130_fd_sc_hd__clkbuf_8 is unknown!\n\n   Chip area")
    with pytest.raises(YosysReportError, match="no Liberty area for sky130_fd_sc_hd__clkbuf_8"):
        check_mapping(read_stat(report), HAND_COUNT, AREAS)


@pytest.mark.parametrize("count", [2, 4])
def test_count_off_by_one_fails(count):
    with pytest.raises(YosysReportError, match=rf"'{FLOP}': \(3, {count}\)"):
        check_mapping(read_stat(REPORT), dict(HAND_COUNT, **{FLOP: count}), AREAS)


def test_rows_against_total_fail():
    with pytest.raises(YosysReportError, match="lists 8 cells by type against 9"):
        read_stat(edited("3   86.333   sky130_fd_sc_hd__dfrtp_4", "2   57.555   sky130_fd_sc_hd__dfrtp_4"))


@pytest.mark.parametrize("area, passes", [("216.457600", True), ("216.457601", False), ("216.457599", False)])
def test_chip_area_limit(area, passes):
    statistics = read_stat(edited("216.457600", area))
    if passes:
        check_mapping(statistics, HAND_COUNT, AREAS)
    else:
        with pytest.raises(YosysReportError, match="chip area of clock_sinks"):
            check_mapping(statistics, HAND_COUNT, AREAS)


@pytest.mark.parametrize("old, message", [
    ("=== clock_sinks ===\n", "before any module"),
    ("        9  216.458 cells\n", "unparsed"),
    (REPORT[REPORT.index("        9  216.458 cells"):REPORT.index("\n   Chip area")], "has no cells line"),
    ("   Chip area for module '\\clock_sinks': 216.457600\n", "has no chip area"),
    (REPORT, "names no module"),
], ids=["module", "cells", "rows", "area", "all"])
def test_missing_section_fails(old, message):
    with pytest.raises(YosysReportError, match=message):
        read_stat(edited(old, ""))


@pytest.mark.parametrize("line", [
    "   Chip area for module '\\clock_sinks': 216.4576 um2",
    "   Chip area for module '\\other': 216.457600",
    "=== design hierarchy ===",
    "=== other ===",
    "   Number of cells:                  9",
], ids=["unit", "other", "hierarchy", "second", "old"])
def test_unparsed_line_fails(line):
    with pytest.raises(YosysReportError, match="unparsed|second module"):
        read_stat(REPORT + line + "\n")


@pytest.mark.parametrize("line", [
    "Warning: Latch inferred for signal `\\clock_sinks.\\latch_q' from process `\\clock_sinks.$proc$clock_sinks.v:38$4'"
    ": $auto$proc_dlatch.cc:547:proc_dlatch$21",
    "ABC: Warning: The network is combinational.",
    "ERROR: Module `\\sky130_fd_sc_hd__dlclkp_4' referenced in module `\\clock_sinks' is not part of the design.",
], ids=["latch", "abc", "error"])
def test_log_warning_or_error_fails(line):
    with pytest.raises(YosysReportError, match="yosys log line 2"):
        check_log(LOG.replace("\n", f"\n{line}\n", 1))


def test_log_cut_short_fails():
    with pytest.raises(YosysReportError, match="does not reach the end"):
        check_log(LOG.split("End of script")[0])
