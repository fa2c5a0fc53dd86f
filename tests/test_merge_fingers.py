import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))

import merge_fingers  # noqa: E402

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "fingers.spice")


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(words):
    return {word.split("=")[0]: float(word.split("=")[1]) for word in words if "=" in word}


def merged_case():
    with open(CASE) as handle:
        return merge_fingers.merge(handle.read())


def test_parallel_fingers_become_one_device():
    devices = instances(merged_case())
    nfets = [words for words in devices if words[5] == "sky130_fd_pr__nfet_01v8"]
    assert len(nfets) == 1
    values = parameters(nfets[0])
    assert values["m"] == 3 and values["mult"] == 3
    assert values["w"] == 5 and values["l"] == 0.5


def test_junctions_follow_the_swapped_finger():
    nfet = next(words for words in instances(merged_case()) if words[5] == "sky130_fd_pr__nfet_01v8")
    values = parameters(nfet)
    drain, source = nfet[1], nfet[3]
    assert (drain, source) == ("A", "VSS")
    # On A: 0.5, 0.5 (X1's source) and 0.5; on VSS: 1, 0.5 (X1's drain) and 1
    assert values["ad"] * 3 == pytest.approx(1.5)
    assert values["as"] * 3 == pytest.approx(2.5)
    assert values["pd"] * 3 == pytest.approx(9)
    assert values["ps"] * 3 == pytest.approx(15)


def test_dummy_dropped_and_others_kept():
    text = merged_case()
    devices = instances(text)
    assert not any(words[1:5] == ["VDD"] * 4 for words in devices)
    single = [words for words in devices if words[5] == "sky130_fd_pr__pfet_01v8"]
    assert len(single) == 1 and "m=" not in " ".join(single[0])
    assert any(words[4] == "sky130_fd_pr__res_high_po_0p35" for words in devices)
    assert "C0 A VSS 12.5f" in text


def test_numbers_with_suffixes():
    assert merge_fingers.number("1.3012k") == pytest.approx(1301.2)
    assert merge_fingers.number("2meg") == pytest.approx(2e6)
    assert merge_fingers.number("0.5u") == pytest.approx(5e-7)


@pytest.mark.parametrize("text", [
    ".subckt cell A G VSS\nX0 A G VSS VSS sky130_fd_pr__nfet_01v8 w=five l=0.5\n.ends\n",
    ".subckt cell A G VSS\nX0 A G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5\n",
    ".subckt cell A G VSS\nX0 A G VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5\n.ends\n",
    ".subckt cell A G VSS\nX0 A G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2\n.ends\n",
    ".subckt cell A G VSS\nX0 A G VSS VSS sky130_fd_pr__nfet_01v8 l=0.5\n.ends\n",
    "+ w=5\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
