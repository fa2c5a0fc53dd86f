import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))

import merge_fingers  # noqa: E402

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "fingers.spice")
CHAINS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "chains.spice")

# sky130_fd_pr__res_high_po at w = 0.35 and the nominal corner, worked by hand: weff 0.326152 um,
# a head of 345.8312 / 0.481952 ohm and 325 / 0.326152 ohm/um over l + 0.247
HEAD_OHM = 717.564
BODY_OHM_UM = 996.468
CHAIN_OHM = 3 * HEAD_OHM + BODY_OHM_UM * (86.75 + 3 * 0.247)
# Places of n1 and n2 along A to B, by resistance
PLACE_N1 = (HEAD_OHM + BODY_OHM_UM * 50.247) / CHAIN_OHM
PLACE_N2 = (2 * HEAD_OHM + BODY_OHM_UM * (60 + 2 * 0.247)) / CHAIN_OHM
# Half a segment's poly capacitance per um of l + 2.08
HALF_F_UM = 0.5 * 0.326152 * 1.06e-16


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


def chain_case(reverse=False):
    with open(CHAINS) as handle:
        lines = handle.read().splitlines()
    if reverse:
        body = lines[2:-1]
        lines = lines[:2] + body[::-1] + lines[-1:]
    return merge_fingers.merge("\n".join(lines) + "\n")


def capacitance(text):
    """Summed capacitance of each pair of nets, from every C line."""
    pairs = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            pair = tuple(sorted(words[1:3]))
            pairs[pair] = pairs.get(pair, 0.0) + merge_fingers.number(words[3])
    return pairs


@pytest.mark.parametrize("reverse", [False, True])
def test_series_chain_becomes_one_segment(reverse):
    text = chain_case(reverse)
    segments = [line.split() for line in text.splitlines() if "res_high_po" in line]
    joined = [words for words in segments if "A" in words[1:3] or "B" in words[1:3]]
    assert len(joined) == 1
    words = joined[0]
    assert float(words[5].split("=")[1]) == pytest.approx(86.75)
    # The plain resistor carries the two inner heads, from the segment's far end to its net
    far = words[2] if words[1] in ("A", "B") else words[1]
    heads = [line.split() for line in text.splitlines() if line.startswith("R")]
    assert len(heads) == 1 and far in heads[0][1:3]
    assert set(heads[0][1:3]) - {far} == ({"A", "B"} - {words[1]})
    total = HEAD_OHM + BODY_OHM_UM * (86.75 + 0.247) + merge_fingers.number(heads[0][3])
    assert total == pytest.approx(CHAIN_OHM, rel=2e-5)
    assert "n1" not in text and "n2" not in text


@pytest.mark.parametrize("reverse", [False, True])
def test_inner_capacitors_move_to_the_ends_by_place(reverse):
    pairs = capacitance(chain_case(reverse))
    one, two = PLACE_N1, PLACE_N2
    assert pairs[("A", "G")] == pytest.approx(1e-15 * (1 - two), rel=1e-4)
    assert pairs[("B", "G")] == pytest.approx(1e-15 * two, rel=1e-4)
    across = 0.5e-15 * ((1 - one) * two + one * (1 - two))
    assert pairs[("A", "B")] == pytest.approx(0.1e-15 + across, rel=1e-4)
    # The kit's own capacitance at n1 and n2, less what the joined segment holds, goes with them
    kit_a = HALF_F_UM * (52.08 + 64.16 * (1 - one) + 40.91 * (1 - two) - 88.83)
    kit_b = HALF_F_UM * (64.16 * one + 40.91 * two + 28.83 - 88.83)
    assert pairs[("A", "VSS")] == pytest.approx(2e-15 * (1 - one) + kit_a, rel=1e-4)
    assert pairs[("B", "VSS")] == pytest.approx(2e-15 * one + kit_b, rel=1e-4)
    assert kit_a > 0 and kit_b > kit_a


def test_chain_cut_by_another_device_and_dummy_segment():
    text = chain_case()
    lines = text.splitlines()
    assert any(line.startswith("X4 C m1 ") for line in lines)
    assert any(line.startswith("X5 m1 D ") for line in lines)
    assert not any(line.startswith("X7 ") for line in lines)


def test_single_segment_stays():
    with open(CASE) as handle:
        text = merge_fingers.merge(handle.read())
    assert "X5 A B VSS sky130_fd_pr__res_high_po_0p35 l=214" in text
    assert not any(line.startswith("R") for line in text.splitlines())


@pytest.mark.parametrize("text", [
    ".subckt cell A B VSS\nX1 A n1 sky130_fd_pr__res_high_po_0p35 l=50\nX2 n1 B VSS sky130_fd_pr__res_high_po_0p35 l=50\n.ends\n",
    ".subckt cell A B VSS\nX1 A n1 VSS sky130_fd_pr__res_high_po_0p35\nX2 n1 B VSS sky130_fd_pr__res_high_po_0p35 l=50\n.ends\n",
    ".subckt cell A B VSS\nX1 A n1 VSS sky130_fd_pr__res_high_po_0p35 l=50\nC1 n1 VSS\n.ends\n",
    ".subckt cell A B VSS\nX1 A n1 VSS sky130_fd_pr__res_high_po_0p35 l=5O\n.ends\n",
])
def test_garbled_chain_fails(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_kit_still_has_the_model_we_join():
    # The joined segment follows these lines of the kit that the benches simulate
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    combined = os.path.join(root, "sky130A", "libs.tech", "combined")
    with open(os.path.join(combined, "continuous", "models_resistors.spice")) as handle:
        resistors = handle.read()
    start = resistors.index(".subckt  sky130_fd_pr__res_high_po r0 r1 b")
    model = " ".join(resistors[start:resistors.index(".ends", start)].split())
    for text in ("rhead_ps = 345.8312", "weff = {w+rbody_dw-0.0672*max(0.69-w,0)+2*sw_polycd}", "leff = {l+0.247}",
                 "rhead_model w = {weff+0.1558} l = 1", "l = {l+2.08} m = 0.5", "rbody_dw = {-0.001+sw_polycd*2e6}"):
        assert text in model
    with open(os.path.join(combined, "continuous", "parameters_res_nom.spice")) as handle:
        assert "sw_sky130_fd_pr__res_high_po_rs = {325.0+" in handle.read()
    with open(os.path.join(combined, "continuous", "models_capacitors.spice")) as handle:
        capacitors = handle.read()
    start = capacitors.index("sky130_fd_pr__model__parasitic__cap_p2ps r0 sub")
    assert "crpf_precision = 1.06e-04" in capacitors[start:capacitors.index(".ends", start)]
    with open(os.path.join(combined, "rescap", "sky130_fd_pr__model__res.model.spice")) as handle:
        assert "x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=0.35 mult=mult" in handle.read()
