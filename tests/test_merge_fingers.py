import pytest

from bedsha.merge_fingers import NetlistError, main, merge

HEAD = [".subckt cell d g s vss vdd"]
TAIL = [".ends cell"]


def merged(*body):
    return merge(HEAD + list(body) + TAIL)


def devices(lines):
    return [line.split() for line in lines if line[:1] in "Xx"]


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_fingers_in_either_order_become_one_device():
    lines = merged(
        "X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0",
        "X1 s g d vss sg13_lv_nmos ad=3p pd=8u as=0.5p ps=3u w=5u l=0.5u pre_layout=0",
    )
    (device,) = devices(lines)
    assert device[:6] == ["X0", "d", "g", "s", "vss", "sg13_lv_nmos"]
    values = params(device)
    assert values["ng"] == "2" and values["w"] == "1e-05" and values["l"] == "0.5u"
    # the second finger's source area is on the merged drain side
    assert float(values["ad"]) == pytest.approx(1.5e-12)
    assert float(values["as"]) == pytest.approx(5e-12)
    assert float(values["pd"]) == pytest.approx(7e-6)
    assert float(values["ps"]) == pytest.approx(14e-6)
    assert values["pre_layout"] == "0"


def test_different_gate_length_or_finger_width_stay_apart():
    lines = merged(
        "X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u",
        "X1 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u",
        "X2 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2.5u l=0.5u",
        "X3 d s g vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u",
        "X4 d g s vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u",
    )
    assert len(devices(lines)) == 5


def test_capacitors_between_one_pair_add_and_others_pass():
    lines = merged(
        "X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u",
        "C0 d s 1f",
        "C1 s d 2.5e-15",
        "C2 d g 1e-16",
        "X9 d s vss rppd l=5u w=1u",
        "Rfloat0 n1 0 1e15",
    )
    caps = {tuple(sorted(l.split()[1:3])): float(l.split()[3]) for l in lines if l.startswith("C")}
    assert caps == {("d", "s"): pytest.approx(3.5e-15), ("d", "g"): pytest.approx(1e-16)}
    assert "X9 d s vss rppd l=5u w=1u" in lines
    assert "Rfloat0 n1 0 1e15" in lines
    assert lines[-1] == ".ends cell"


def test_finger_count_of_the_input_is_kept():
    lines = merged(
        "X0 d g s vss sg13_lv_nmos ad=2p pd=8u as=2p ps=8u w=10u l=0.5u ng=2",
        "X1 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u",
    )
    (device,) = devices(lines)
    assert params(device)["ng"] == "3" and params(device)["w"] == "1.5e-05"


@pytest.mark.parametrize("bad", [
    "X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=five l=0.5u",
    "X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u l=0.5u",
    "X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u oops",
    "C0 d s lots",
    "+ w=5u",
])
def test_garbled_lines_fail(bad):
    with pytest.raises(NetlistError):
        merged(bad)


def test_no_subcircuit_or_no_transistor_fails():
    with pytest.raises(NetlistError):
        merge(["X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u"])
    with pytest.raises(NetlistError):
        merged("C0 d s 1f")


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
