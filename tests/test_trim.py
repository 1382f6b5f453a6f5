import math

import pytest

from bedsha import trim
from bedsha.trim import TrimError


class Part:
    """A part whose output offset is a straight line in code, with a step that may drift with temperature."""

    def __init__(self, offset, step=0.56e-3, drift=0.0, bow=0.0):
        self.offset, self.step, self.drift, self.bow = offset, step, drift, bow
        self.runs = []

    def __call__(self, temperature, first, second):
        self.runs.append((temperature, first, second))
        return self.at(temperature, first), self.at(temperature, second)

    def at(self, temperature, code):
        step = self.step * (1 + self.drift * (temperature - 27) / 100)
        return self.offset + step * (code - 16) + self.bow * (code - 16) ** 2


@pytest.mark.parametrize("offset", [5.1e-3, -6.2e-3, 0.0, 1.3e-4])
def test_known_offsets_of_both_signs_trim_within_half_a_step(offset):
    part = Part(offset)
    result = trim.trim(part)
    assert abs(result.room) <= 0.5 * part.step + 1e-12
    assert result.code == round(16 - offset / part.step)
    assert result.pretrim == pytest.approx(offset)
    assert result.step_room == pytest.approx(part.step)
    assert result.transients <= 6


def test_positive_offset_needs_a_lower_code_and_negative_a_higher():
    assert trim.trim(Part(3e-3)).code < 16 < trim.trim(Part(-3e-3)).code


@pytest.mark.parametrize("step", [0.45e-3, 0.70e-3, -0.56e-3])
def test_step_shifted_as_at_another_corner_is_measured_not_assumed(step):
    part = Part(-4.0e-3, step=step)
    result = trim.trim(part)
    assert result.step_room == pytest.approx(step)
    assert abs(result.room) <= 0.5 * abs(step) + 1e-12


def test_cold_and_hot_read_the_room_code_with_a_drifting_step():
    part = Part(5.0e-3, drift=0.08)
    result = trim.trim(part)
    assert result.cold == pytest.approx(part.at(-40, result.code))
    assert result.hot == pytest.approx(part.at(125, result.code))
    assert result.step_hot > result.step_room > result.step_cold
    assert [run[0] for run in part.runs][-2:] == [-40, 125]


@pytest.mark.parametrize("offset, code", [(12e-3, 0), (-12e-3, 31)])
def test_codes_at_both_ends(offset, code):
    result = trim.trim(Part(offset))
    assert result.code == code
    assert abs(result.room) == pytest.approx(abs(Part(offset).at(27, code)))
    assert result.step_cold == pytest.approx(0.56e-3)


def test_bowed_dac_is_helped_by_the_neighbour_code():
    part = Part(-7.0e-3, bow=0.02e-3)
    result = trim.trim(part)
    best = min(range(32), key=lambda code: abs(part.at(27, code)))
    assert abs(result.room) <= abs(part.at(27, best)) + 0.25 * part.step


def test_missing_measurement_fails():
    def measure(temperature, first, second):
        return (1e-3, math.nan)

    with pytest.raises(TrimError, match="not two offsets"):
        trim.trim(measure)


def test_dead_dac_fails():
    with pytest.raises(TrimError, match="does not act"):
        trim.trim(Part(2e-3, step=0.0))


def test_runs_that_are_not_one_part_fail():
    part = Part(2e-3)
    readings = iter([0.0, 1e-3])

    def measure(temperature, first, second):
        shift = next(readings, 1e-3)
        low, high = part(temperature, first, second)
        return low + shift, high + shift

    with pytest.raises(TrimError, match="not one part"):
        trim.trim(measure)


def test_printed_offsets_are_read():
    text = "Circuit: trim\noffset_first        =  1.234500e-03\noffset_second       =  -2.500000e-04\n"
    assert trim.read_offsets(text) == (1.2345e-3, -2.5e-4)


@pytest.mark.parametrize("text, words", [
    ("offset_first = 1e-3\n", "no offset_second"),
    ("offset_first = 1e-3\noffset_second = garbage\n", "not a number"),
    ("Error: measure  offset_second  find : out of interval\n offset_second failed!\noffset_first = 1e-3\n", "ngspice reported"),
    ("", "no offset_first"),
])
def test_missing_or_garbled_output_fails(text, words):
    with pytest.raises(TrimError, match=words):
        trim.read_offsets(text)


def test_figures_are_magnitudes_in_millivolts():
    figures = trim.trim(Part(-5.1e-3)).figures()
    assert figures["pretrim_offset_mv"] == pytest.approx(5.1)
    assert figures["offset_room_mv"] >= 0 and figures["offset_cold_mv"] >= 0


def test_deck_switches_codes_between_the_reads(tmp_path):
    text = trim.deck(tmp_path / "h", tmp_path / "n", tmp_path / "benches", -40, 16, 15)
    assert ".temp -40" in text
    assert "vt4 t4_ideal 0 pwl(0 {vdd * 1} 99.5n {vdd * 1} 99.6n {vdd * 0})" in text
    assert "vt0 t0_ideal 0 pwl(0 {vdd * 0} 99.5n {vdd * 0} 99.6n {vdd * 1})" in text


def test_room_only_reads_27_c_alone():
    part = Part(3.3e-3, drift=0.08)
    figures = trim.trim(part, room_only=True).figures()
    assert {run[0] for run in part.runs} == {27}
    assert "offset_hot_mv" not in figures and "offset_cold_mv" not in figures
    assert figures["offset_room_mv"] == pytest.approx(1e3 * abs(part.at(27, figures["trim_code"])))


def test_leaves_that_the_netlist_lists_are_not_included_twice(tmp_path):
    leaves = tmp_path / "leaves"
    leaves.mkdir()
    for name in ("bedsha_opamp", "bedsha_trimdac", "bedsha_bias"):
        (leaves / f"{name}.spice").write_text(f".subckt {name} a b\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.SUBCKT bedsha_trimdac a b\n.ends\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    included = [path.stem for path in trim.unlisted_leaves(netlist, leaves)]
    assert included == ["bedsha_bias", "bedsha_opamp"]
    text = trim.deck(tmp_path / "h", netlist, tmp_path / "benches", 27, 16, 24, trim.unlisted_leaves(netlist, leaves))
    assert text.count(".include") == 7 and "bedsha_trimdac.spice" not in text


def test_missing_leaf_folder_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bedsha_trimdac a b\n.ends\n")
    with pytest.raises(TrimError, match="no leaf netlists"):
        trim.unlisted_leaves(netlist, tmp_path / "absent")


class TwoModePart(Part):
    """A part whose 40 MS/s mode has its own offset and step, read only when the trim asks for that mode."""

    def __init__(self, offset, offset_40, step_40, drift_40=0.0, **kwargs):
        super().__init__(offset, **kwargs)
        self.offset_40, self.step_40, self.drift_40 = offset_40, step_40, drift_40

    def __call__(self, temperature, first, second, mode40=False):
        self.runs.append((temperature, first, second, mode40))
        if not mode40:
            return self.at(temperature, first), self.at(temperature, second)
        return self.at_40(temperature, first), self.at_40(temperature, second)

    def at_40(self, temperature, code):
        return self.offset_40 + self.drift_40 * (temperature - 27) / 100 + self.step_40 * (code - 16)


def test_mode40_reads_the_20_msps_code_at_three_temperatures():
    part = TwoModePart(5.6e-3, 5.6e-3, 0.56e-3)
    result = trim.trim(part, room_only=True, mode40=True)
    assert result.code == 6
    assert [run[3] for run in part.runs][-3:] == [True, True, True]
    assert [run[0] for run in part.runs if run[3]] == [27, -40, 125]
    assert {run[1] for run in part.runs if run[3]} == {6}
    assert result.room_40 == pytest.approx(0.0, abs=1e-12)
    assert result.transients == len(part.runs)


def test_mode40_step_twice_as_large_leaves_the_known_offset():
    part = TwoModePart(5.6e-3, 5.6e-3, 1.12e-3)
    figures = trim.trim(part, room_only=True, mode40=True).figures()
    assert figures["trim_code"] == 6
    assert figures["offset_40_mv"] == pytest.approx(5.6)
    assert figures["step_room_40_mv"] == pytest.approx(1.12)


def test_mode40_step_of_the_other_sign_is_not_hidden():
    part = TwoModePart(5.6e-3, 5.6e-3, -0.56e-3)
    figures = trim.trim(part, room_only=True, mode40=True).figures()
    assert figures["offset_room_40_mv"] == pytest.approx(11.2)
    assert figures["step_room_40_mv"] == pytest.approx(-0.56)


@pytest.mark.parametrize("shift, worst, expected", [(0.2e-3, "hot", 1.18), (-0.2e-3, "cold", 0.87)])
def test_mode40_worst_offset_is_picked_in_both_orders(shift, worst, expected):
    part = TwoModePart(5.6e-3, 5.6e-3 + shift, 0.56e-3, drift_40=1.0e-3)
    figures = trim.trim(part, room_only=True, mode40=True).figures()
    other = "cold" if worst == "hot" else "hot"
    assert figures[f"offset_{worst}_40_mv"] > figures[f"offset_{other}_40_mv"]
    assert figures["offset_40_mv"] == pytest.approx(expected)


def test_mode40_missing_read_fails():
    part = TwoModePart(2e-3, 2e-3, 0.56e-3)

    def measure(temperature, first, second, mode40=False):
        return (math.nan, 1e-3) if mode40 else part(temperature, first, second)

    with pytest.raises(TrimError, match="not two offsets"):
        trim.trim(measure, room_only=True, mode40=True)


def test_without_mode40_the_40_msps_mode_is_never_read():
    part = TwoModePart(3e-3, 9e-3, 0.56e-3)
    figures = trim.trim(part).figures()
    assert not any(run[3] for run in part.runs)
    assert not any(name.endswith("_40_mv") for name in figures)


def test_mode40_deck_sets_the_mode_and_its_clocks(tmp_path):
    text = trim.deck(tmp_path / "h", tmp_path / "n", tmp_path / "benches", 27, 16, 24, mode40=True)
    fixture = text.index("macro_fixture.inc")
    assert text.index(".param mode40=1") > fixture
    assert "clocks40.inc" in text and "/clocks.inc" not in text
    plain = trim.deck(tmp_path / "h", tmp_path / "n", tmp_path / "benches", 27, 16, 24)
    assert ".param mode40" not in plain and "/clocks.inc" in plain
