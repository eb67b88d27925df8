import re
from pathlib import Path

import pytest

from polar.net.cases import ROUTED, Case, CaseError, Design, case_name, family, read_designs, read_split


def folder_with(tmp_path, text, names=("balanced_a", "balanced_b")):
    for name in names:
        (tmp_path / f"{name}.spef").write_text("")
        (tmp_path / f"{name}.v").write_text("")
    (tmp_path / "split.toml").write_text(text)
    return tmp_path


def test_tuning_cases_come_first(tmp_path):
    cases = read_split(folder_with(tmp_path, 'held_out = ["balanced_a"]\ntuning = ["balanced_b"]\n'))
    assert list(cases) == ["balanced_b", "balanced_a"]
    assert cases["balanced_a"].split == "held_out" and cases["balanced_b"].split == "tuning"
    assert cases["balanced_a"].spef == tmp_path / "balanced_a.spef"


def test_family_is_the_name_less_its_last_part():
    assert family("one_resistor_a") == "one_resistor"
    assert family("lopsided") == "lopsided"


def test_case_in_both_sets_fails(tmp_path):
    with pytest.raises(CaseError, match="balanced_a is listed twice"):
        read_split(folder_with(tmp_path, 'tuning = ["balanced_a"]\nheld_out = ["balanced_a", "balanced_b"]\n'))


def test_case_in_no_set_fails(tmp_path):
    with pytest.raises(CaseError, match="balanced_b.spef is in no set"):
        read_split(folder_with(tmp_path, 'tuning = ["balanced_a"]\nheld_out = ["balanced_c"]\n',
                               ("balanced_a", "balanced_b", "balanced_c")))


def test_empty_set_fails(tmp_path):
    with pytest.raises(CaseError, match="held_out is not a list"):
        read_split(folder_with(tmp_path, 'tuning = ["balanced_a", "balanced_b"]\nheld_out = []\n'))


def test_case_without_its_verilog_fails(tmp_path):
    folder = folder_with(tmp_path, 'tuning = ["balanced_a"]\nheld_out = ["balanced_b"]\n')
    (folder / "balanced_b.v").unlink()
    with pytest.raises(CaseError, match="balanced_b has no balanced_b.v"):
        read_split(folder)


def test_missing_and_garbled_split_fail(tmp_path):
    with pytest.raises(CaseError, match="cannot read"):
        read_split(tmp_path)
    (tmp_path / "split.toml").write_text("tuning = [")
    with pytest.raises(CaseError, match="not TOML"):
        read_split(tmp_path)


def test_unknown_key_fails(tmp_path):
    with pytest.raises(CaseError, match="unknown key spare"):
        read_split(folder_with(tmp_path, 'tuning = ["balanced_a"]\nheld_out = ["balanced_b"]\nspare = []\n'))


# ROUTED DESIGNS

def designs_with(tmp_path, text):
    for name in ("block.spef", "block.v"):
        (tmp_path / name).write_text("")
    path = tmp_path / "designs.toml"
    path.write_text(text)
    return path


DESIGN = '[[design]]\nname = "block"\nspef = "block.spef"\nverilog = "block.v"\nsplit = "held_out"\n'


def test_design_paths_are_taken_from_the_list_folder(tmp_path):
    (design,) = read_designs(designs_with(tmp_path, DESIGN))
    assert design == Design("block", tmp_path / "block.spef", tmp_path / "block.v", "held_out")


@pytest.mark.parametrize("old, new, message", [
    ('split = "held_out"', 'split = "tuned"', "split tuned is not one of tuning, held_out"),
    ('split = "held_out"\n', "", "design 1: no split"),
    ('split = "held_out"\n', 'split = "held_out"\nspare = 1\n', "design 1: unknown key spare"),
    ('name = "block"', 'name = "block one"', "name 'block one' is not a plain name"),
    ('name = "block"', "name = 3", "every value is a name or a path"),
    ('spef = "block.spef"', 'spef = "absent.spef"', "absent.spef not found"),
    ('verilog = "block.v"', 'verilog = "absent.v"', "absent.v not found"),
])
def test_design_entry_refused(tmp_path, old, new, message):
    assert old in DESIGN
    with pytest.raises(CaseError, match=re.escape(message)):
        read_designs(designs_with(tmp_path, DESIGN.replace(old, new)))


@pytest.mark.parametrize("text, message", [
    (DESIGN + DESIGN, "design 2: design block is listed twice"),
    ("design = []\n", "design is not a list of tables"),
    ("design = [1]\n", "design is not a list of tables"),
    (DESIGN + "spare = 1\n", "unknown key spare"),
    ("[[design]\n", "not TOML"),
])
def test_design_list_refused(tmp_path, text, message):
    with pytest.raises(CaseError, match=re.escape(message)):
        read_designs(designs_with(tmp_path, text))


def test_missing_design_list_fails(tmp_path):
    with pytest.raises(CaseError, match="cannot read"):
        read_designs(tmp_path / "designs.toml")


def test_routed_case_name_and_family():
    assert case_name("block", r"clknet_1_1__leaf_gclk[3]") == "block_clknet_1_1__leaf_gclk_3_"
    assert case_name("block", "g_icg[3].u_icg/net") == "block_g_icg_3__u_icg_net"
    case = Case("block_clk", Path("block.spef"), Path("block.v"), "held_out", "clk")
    assert case.family == ROUTED
    assert Case("block_clk", Path("block.spef"), Path("block.v"), "held_out").family == "block"
