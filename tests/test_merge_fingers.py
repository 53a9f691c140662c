import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parents[1] / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "XxCc"]


def params(words):
    return {key: merge_fingers.value(text) for key, text in (word.split("=") for word in words if "=" in word
                                                           and not word.startswith("pre_layout"))}


def test_fingers_merge_with_areas_on_their_own_nets():
    found = devices(merge_fingers.merged_netlist(CASE.read_text()))
    starver = [words for words in found if words[2] == "ICTL" and "sg13_lv_nmos" in words]
    assert len(starver) == 1
    drain, source = starver[0][1], starver[0][3]
    assert (drain, source) == ("VSS", "S1")
    values = params(starver[0])
    assert values["w"] == pytest.approx(5e-6) and values["m"] == 2
    # VSS side: 1.7p of the first finger and 0.85p of the second, drawn the other way round
    assert values["ad"] == pytest.approx(1.275e-12) and values["as"] == pytest.approx(0.95e-12)
    assert values["pd"] == pytest.approx(7.79e-6) and values["ps"] == pytest.approx(5.38e-6)
    assert "pre_layout=0" in starver[0]


def test_other_gates_stay_apart_and_shorted_dummies_go():
    found = devices(merge_fingers.merged_netlist(CASE.read_text()))
    assert sum(1 for words in found if "sg13_lv_nmos" in words) == 2
    assert not any("sg13_lv_pmos" in words for words in found)
    assert [words[1:3] for words in found if "cap_cmim" in words] == [["N1", "VSS"]]
    assert [words[0] for words in found if words[0].startswith("Cw")] == ["Cw0", "Cw1"]


def test_fingers_of_other_widths_stay_apart():
    text = (".subckt a A B C\nX0 A B C C sg13_lv_nmos w=5u l=0.3u ad=1p as=1p pd=5u ps=5u\n"
            "X1 A B C C sg13_lv_nmos w=4u l=0.3u ad=1p as=1p pd=5u ps=5u\n.ends\n")
    assert sum(1 for words in devices(merge_fingers.merged_netlist(text)) if "sg13_lv_nmos" in words) == 2


def test_garbled_netlists_fail():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merged_netlist(".subckt a A B\nX0 A B sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merged_netlist(".subckt a A B\nX0 A B A B sg13_lv_nmos w=1u l=0.13u ad=1x as=1p pd=1u ps=1u\n.ends\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merged_netlist(".subckt a A B\nCw0 A B 1f\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merged_netlist("* nothing here\n")


def test_missing_input_fails(tmp_path):
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge_fingers", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
