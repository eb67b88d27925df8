import pytest

from polar.cases import CaseError, family, read_split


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
