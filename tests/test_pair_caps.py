import pytest

from bedsha.merge_fingers import NetlistError
from bedsha.pair_caps import PAIRS, compare, main, net_totals

PAIR_NETS = [net for pair in PAIRS for net in pair]


def netlist(extra=(), skip=(), femtofarads=None):
    lines = [".subckt bedsha_opamp vdd vss " + " ".join(PAIR_NETS),
             "X0 outp o1p vss vss sg13_lv_nmos w=40u l=1u ng=8",
             "X1 outp sp cap_cmim l=33.3u w=30u"]
    for k, net in enumerate(PAIR_NETS):
        if net not in skip:
            lines.append(f"C{k} {net} vss {(femtofarads or {}).get(net, 10)}f")
    lines.extend(extra)
    lines.append(".ends")
    return lines


def write(tmp_path, lines):
    path = tmp_path / "bedsha_opamp.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_totals_add_every_capacitor_on_either_terminal():
    totals = net_totals(netlist(["C90 o1p outp 2f", "C91 vss o1p 0.5e-15"]))
    assert totals["o1p"] == pytest.approx(12.5e-15)
    assert totals["outp"] == pytest.approx(12e-15)
    assert totals["o1n"] == pytest.approx(10e-15)
    # the drawn capacitor is a device, not wiring
    assert totals["sp"] == pytest.approx(10e-15)


def test_symmetric_pairs_pass(tmp_path, capsys):
    assert main([write(tmp_path, netlist())]) == 0
    out = capsys.readouterr().out
    assert "sp/sn: 10.00 fF / 10.00 fF, difference 0.00% ok" in out
    assert out.count(" ok") == len(PAIRS)


@pytest.mark.parametrize("larger", ["sp", "sn"])
def test_ten_percent_pair_fails_in_either_order(tmp_path, capsys, larger):
    # 10.5 fF against 9.5 fF is 10% of their mean
    other = "sn" if larger == "sp" else "sp"
    lines = netlist(femtofarads={larger: 10.5, other: 9.5})
    assert main([write(tmp_path, lines)]) == 1
    (row,) = [r for r in compare(net_totals(lines)) if r[0] == "sp"]
    assert row[4] == pytest.approx(0.10)
    assert (row[2] > row[3]) == (larger == "sp")
    assert "difference 10.00% over" in capsys.readouterr().out


@pytest.mark.parametrize("larger", ["fold_p", "fold_n"])
def test_just_under_the_limit_passes_and_just_over_fails(tmp_path, larger):
    assert main([write(tmp_path, netlist([f"C98 {larger} vss 0.19f"]))]) == 0
    assert main([write(tmp_path, netlist([f"C98 {larger} vss 0.21f"]))]) == 1


@pytest.mark.parametrize("missing", ["outp", "outn", "inn"])
def test_missing_net_fails(tmp_path, capsys, missing):
    assert main([write(tmp_path, netlist(skip=[missing]))]) == 1
    assert f"net {missing} has no extracted capacitance" in capsys.readouterr().err


def test_missing_file_and_garbled_lines_fail(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice")]) == 1
    assert main([write(tmp_path, netlist(["C97 outp vss lots"]))]) == 1
    assert main([write(tmp_path, netlist(["C96 outp vss"]))]) == 1
    assert main([write(tmp_path, netlist(["+ w=1u"]))]) == 1
    with pytest.raises(NetlistError):
        net_totals([".subckt x a b", ".ends"])
