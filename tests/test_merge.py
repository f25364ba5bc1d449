import pytest

from pathlib import Path

from tools.merge_fingers import MergeError, main, merge, ports

CASES = Path(__file__).parent / "cases"


def _devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] == "X":
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def test_parallel_fingers_become_one_device_of_summed_width():
    text, fingers, devices = merge((CASES / "fingers.spice").read_text())
    found = _devices(text)
    assert (fingers, devices) == (6, 3)
    nodes, sizes = found["X0"]
    assert nodes == ["in", "gate", "out", "vss", "sky130_fd_pr__nfet_01v8"]
    assert float(sizes["w"]) == pytest.approx(12)
    assert sizes["nf"] == "4"
    assert "m" not in sizes and "mult" not in sizes
    # swapped fingers add their source junction to the drain's
    assert float(sizes["ad"]) == pytest.approx(0.93 + 0.93 + 0.5 + 0.7)
    assert float(sizes["as"]) == pytest.approx(0.495 + 0.495 + 0.5 + 0.6)
    assert float(sizes["pd"]) == pytest.approx(6.62 + 6.62 + 3.4 + 3.6)
    assert float(sizes["ps"]) == pytest.approx(3.33 + 3.33 + 3.4 + 3.5)


def test_other_length_and_other_nets_stay_apart():
    found = _devices(merge((CASES / "fingers.spice").read_text())[0])
    assert set(found) == {"X0", "X4", "X5"}
    assert found["X5"][1]["l"] == "0.5"
    assert found["X4"][0][:3] == ["vss", "gate", "vss"]


def test_other_cards_are_kept():
    text = merge((CASES / "fingers.spice").read_text())[0]
    assert "C0 gate vss 1.5f" in text.splitlines()
    assert text.splitlines()[1].startswith(".subckt pair")


@pytest.mark.parametrize("card", [
    "X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=3 l=0.15 m=2",
    "X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=3",
    "X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=x ps=1 w=3 l=0.15",
])
def test_a_card_it_cannot_merge_fails(card):
    with pytest.raises(MergeError):
        merge(card + "\n")


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_netlist_without_transistors_fails():
    with pytest.raises(MergeError):
        merge("C0 a b 1f\n")


def test_ports_are_written_in_the_schematic_order():
    schematic = ".subckt pair vss in\n+ out gate\n.ends\n"
    text = merge((CASES / "fingers.spice").read_text(), "pair", ports(schematic, "pair"))[0]
    assert text.splitlines()[1] == ".subckt pair vss in out gate"


def test_a_port_that_nothing_reaches_fails():
    with pytest.raises(MergeError):
        merge((CASES / "fingers.spice").read_text(), "pair", ["in", "out", "gate", "vss", "bulk"])


def test_a_schematic_without_the_cell_fails():
    with pytest.raises(MergeError):
        ports(".subckt other a b\n.ends\n", "pair")
