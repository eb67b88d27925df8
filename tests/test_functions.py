import copy
import re
from itertools import product
from pathlib import Path

import pytest

from polar.run import corners, files, kit, ngspice
from polar.run.netlist import SUPPLIES, read_subcircuit
from polar.library import liberty
from polar.library.libwrite import read_descriptions

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__sdfbbp_1"
NAME = re.compile(r"^[A-Za-z_]\w*$")


class FunctionError(Exception):
    pass


# LIBERTY BOOLEAN EXPRESSIONS

def parse(expression: str):
    items = re.findall(r"\w+|\S", expression)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take(expected: str | None = None) -> str:
        nonlocal position
        item = peek()
        if item is None or (expected and item != expected):
            raise FunctionError(f"{expression!r}: expected {expected or 'an operand'} at token {position}")
        position += 1
        return item

    def either():
        tree = both()
        while peek() == "|":
            take("|")
            tree = ("|", tree, both())
        return tree

    def both():
        tree = operand()
        while peek() == "&":
            take("&")
            tree = ("&", tree, operand())
        return tree

    def operand():
        item = take()
        if item == "!":
            return ("!", operand())
        if item == "(":
            tree = either()
            take(")")
            return tree
        if NAME.match(item):
            return item
        raise FunctionError(f"{expression!r}: {item!r} at token {position - 1} is not an operand")

    tree = either()
    if peek() is not None:
        raise FunctionError(f"{expression!r}: {peek()!r} at token {position} is left over")
    return tree


def names(tree) -> set[str]:
    if isinstance(tree, str):
        return {tree}
    return set().union(*(names(operand) for operand in tree[1:]))


def evaluate(tree, values: dict[str, bool]) -> bool:
    if isinstance(tree, str):
        if tree not in values:
            raise FunctionError(f"no value for {tree}")
        return values[tree]
    operator, *operands = tree
    results = [evaluate(operand, values) for operand in operands]
    if operator == "!":
        return not results[0]
    return all(results) if operator == "&" else any(results)


# TEST CELL AGAINST THE CELL

def only_group(groups: list[dict], kind: str, where: str) -> dict:
    found = [group for group in groups if group["group"] == kind]
    if len(found) != 1:
        raise FunctionError(f"{where}: {len(found)} {kind} groups, expected one")
    return found[0]


def scan_mismatches(entry: dict, where: str) -> list[dict[str, bool]]:
    """Input levels where the test cell's next state differs from the cell's with scan disabled."""
    normal = only_group(entry.get("groups", []), "ff", where)
    test_cell = only_group(entry.get("groups", []), "test_cell", where)
    scan = only_group(test_cell.get("groups", []), "ff", f"{where} test_cell")
    enables = [pin for pin, attributes in entry["pins"].items()
               if attributes.get("nextstate_type") == "scan_enable"]
    if not enables:
        raise FunctionError(f"{where}: no pin has nextstate_type scan_enable")

    normal_tree, scan_tree = parse(normal["next_state"]), parse(scan["next_state"])
    inputs = sorted((names(normal_tree) | names(scan_tree)) - set(enables))
    mismatches = []
    for levels in product((False, True), repeat=len(inputs)):
        values = dict(zip(inputs, levels)) | dict.fromkeys(enables, False)
        if evaluate(normal_tree, values) != evaluate(scan_tree, values):
            mismatches.append(values)
    return mismatches


# OUTPUT LEVELS

def holds_level(letter: str, volts: float, vdd: float) -> bool:
    if letter not in ("H", "L"):
        raise FunctionError(f"clear_preset_var {letter!r} is not H or L")
    target = vdd if letter == "H" else 0.0
    return abs(volts - target) <= 0.1 * vdd


# EXPRESSION TESTS

@pytest.mark.parametrize("expression, values, expected", [
    ("D", {"D": True}, True),
    ("!D", {"D": True}, False),
    ("A|B&C", {"A": True, "B": False, "C": False}, True),
    ("(A|B)&C", {"A": True, "B": False, "C": False}, False),
    ("!(A|B)", {"A": False, "B": False}, True),
    ("!!A & B", {"A": True, "B": True}, True),
    ("(D&!SCE) | (SCD&SCE)", {"D": False, "SCD": True, "SCE": True}, True),
    ("(D&!SCE) | (SCD&SCE)", {"D": False, "SCD": True, "SCE": False}, False),
])
def test_evaluate(expression, values, expected):
    assert evaluate(parse(expression), values) is expected


@pytest.mark.parametrize("expression", ["", "D&", "(D&SCE", "D)", "D SCE", "D*SCE", "D&|SCE", "D$SCE", "!"])
def test_parse_refuses_garbled(expression):
    with pytest.raises(FunctionError):
        parse(expression)


def test_evaluate_refuses_missing_value():
    with pytest.raises(FunctionError, match="no value for SCD"):
        evaluate(parse("D|SCD"), {"D": False})


# SCAN CHECK TESTS

@pytest.fixture(scope="module")
def descriptions():
    return read_descriptions()


def test_test_cell_is_cell_with_scan_disabled(descriptions):
    assert scan_mismatches(descriptions[CELL], CELL) == []


def test_inverted_test_cell_mismatches(descriptions):
    entry = copy.deepcopy(descriptions[CELL])
    test_cell = only_group(entry["groups"], "test_cell", CELL)
    only_group(test_cell["groups"], "ff", CELL)["next_state"] = "!D"
    assert len(scan_mismatches(entry, CELL)) == 2 ** 2


def test_scan_path_test_cell_mismatches(descriptions):
    entry = copy.deepcopy(descriptions[CELL])
    test_cell = only_group(entry["groups"], "test_cell", CELL)
    only_group(test_cell["groups"], "ff", CELL)["next_state"] = "SCD"
    assert {(values["D"], values["SCD"]) for values in scan_mismatches(entry, CELL)} == {
        (False, True), (True, False)}


def test_scan_check_refuses_missing_test_cell(descriptions):
    entry = copy.deepcopy(descriptions[CELL])
    entry["groups"] = [group for group in entry["groups"] if group["group"] != "test_cell"]
    with pytest.raises(FunctionError, match="0 test_cell groups"):
        scan_mismatches(entry, CELL)


def test_scan_check_refuses_missing_scan_enable(descriptions):
    entry = copy.deepcopy(descriptions[CELL])
    del entry["pins"]["SCE"]["nextstate_type"]
    with pytest.raises(FunctionError, match="scan_enable"):
        scan_mismatches(entry, CELL)


# LEVEL TESTS

@pytest.mark.parametrize("letter, volts, held", [
    ("H", 1.621, True), ("H", 1.619, False), ("H", 1.979, True), ("H", 1.981, False),
    ("L", 0.179, True), ("L", 0.181, False), ("L", -0.179, True), ("L", -0.181, False),
])
def test_holds_level_at_limits(letter, volts, held):
    assert holds_level(letter, volts, 1.8) is held


@pytest.mark.parametrize("letter", ["X", "N", "h", ""])
def test_holds_level_refuses_other_letters(letter):
    with pytest.raises(FunctionError):
        holds_level(letter, 1.8, 1.8)


# CLEAR AND PRESET TOGETHER IN NGSPICE

# Storage nodes of the slave latch. Q follows a_1887_21 through two inverters.
STORED = {"q0": {"a_1714_47": 1, "a_1887_21": 0}, "q1": {"a_1714_47": 0, "a_1887_21": 1}}
HELD = {"CLK": 0, "D": 0, "SCD": 1, "SCE": 0}
CONTROLS = ("SET_B", "RESET_B")
OUTPUTS = ("Q", "Q_N")
FALL = 0.5e-9
EDGE = 50e-12
STOP = 3e-9
SETTLED = 2e-9


def clear_preset_deck(vdd: float, header_text: str) -> ngspice.Deck:
    subcircuit = read_subcircuit(ROOT / "build" / "extracted" / f"{CELL}.spice", CELL)
    lines = [f"Clear and preset together on {CELL}", header_text, f'.include "{subcircuit.path}"',
             "", "* SUPPLIES", f"VPWR vpwr 0 {vdd:g}", "VGND vgnd 0 0", "", "* INPUTS"]
    lines += [f"V{pin.lower()} {pin.lower()} 0 {level * vdd:g}" for pin, level in HELD.items()]

    # Both controls fall together after the stored value has settled
    lines += [f"V{pin.lower()} {pin.lower()} 0 pwl(0 {vdd:g} {FALL:g} {vdd:g} {FALL + EDGE:g} 0)"
              for pin in CONTROLS]

    lines += ["", "* INSTANCES"]
    scalars = []
    for state, nodes in STORED.items():
        ports = []
        for port in subcircuit.ports:
            if port in SUPPLIES:
                ports.append("vgnd" if port in ("VGND", "VNB") else "vpwr")
            elif port in OUTPUTS:
                ports.append(f"{state}_{port.lower()}")
            elif port in HELD or port in CONTROLS:
                ports.append(port.lower())
            else:
                raise FunctionError(f"{CELL}: port {port} has no source")
        lines.append(f"X{state} {' '.join(ports)} {CELL}")
        lines += [f".ic v(x{state}.{node})={level * vdd:g}" for node, level in nodes.items()]

    measures = []
    for state in STORED:
        for pin in OUTPUTS:
            node = f"{state}_{pin.lower()}"
            measures.append(f"meas tran {node}_start find v({node}) at={FALL:g}")
            measures += [f"meas tran {node}_{kind} {kind} v({node}) from={SETTLED:g} to={STOP:g}"
                         for kind in ("min", "max")]
            scalars += [f"{node}_{kind}" for kind in ("start", "min", "max")]

    lines += ["", ".control", f"tran 5p {STOP:g} 0 10p", "let points = length(time)",
              'echo "points = $&points"', *measures, ".endc", ".end", ""]
    return ngspice.Deck("clear_preset", "\n".join(lines), scalars=tuple(scalars), max_points=20000,
                        transients=(ngspice.Transient(STOP, 10e-12),))


@pytest.fixture(scope="module")
def clear_preset(tmp_path_factory):
    header = liberty.load(kit.KIT, corners.corner("tt"), cache_dir=ROOT / "build" / "liberty")
    deck = clear_preset_deck(header.nom_voltage, files.header_lines(corners.corner("tt"), header))
    result = ngspice.run(deck, root=tmp_path_factory.mktemp("functions"))
    return header.nom_voltage, result


@pytest.mark.parametrize("state", STORED)
def test_stored_value_before_clear_and_preset(clear_preset, state):
    vdd, result = clear_preset
    stored = STORED[state]["a_1887_21"]
    assert holds_level("HL"[1 - stored], result.scalars[f"{state}_q_start"], vdd)
    assert holds_level("HL"[stored], result.scalars[f"{state}_q_n_start"], vdd)


@pytest.mark.parametrize("state", STORED)
@pytest.mark.parametrize("group", ["cell", "test_cell"])
def test_clear_and_preset_levels(clear_preset, descriptions, state, group):
    vdd, result = clear_preset
    entry = descriptions[CELL]
    flop = only_group(entry["groups"], "ff", CELL)
    if group == "test_cell":
        flop = only_group(only_group(entry["groups"], "test_cell", CELL)["groups"], "ff", CELL)

    for pin in OUTPUTS:
        position = flop["names"].index(entry["pins"][pin]["function"])
        variable = ("clear_preset_var1", "clear_preset_var2")[position]
        for kind in ("min", "max"):
            volts = result.scalars[f"{state}_{pin.lower()}_{kind}"]
            assert holds_level(flop[variable], volts, vdd), (
                f"{pin} {kind} {volts:.3f} V after both controls fell from {state}, "
                f"{variable} is {flop[variable]}")
