import math

import numpy as np
import pytest

from bedsha import devices, post
from bedsha.spectrum import MeasurementError

SCHEMATIC = """** sch_path: opamp.sch
**.subckt bedsha_opamp vdd vss inp inn outp outn
XM1 fold_p inp tail vss sg13_lv_nmos w=40u l=0.5u ng=8 m=1
XM2 fold_n inn tail vss sg13_lv_nmos w=40u l=0.5u ng=8 m=1
XM5 fold_p cm vdd vdd sg13_lv_pmos w=90u l=0.5u ng=18 m=1
XM7 o1p vbcn sp vss sg13_lv_nmos w=200u l=0.5u ng=40 m=1
XM9 sp ibias vss vss sg13_lv_nmos w=120u l=1u ng=24 m=1
XM15 ns o1p vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1
XC1 outp sp cap_cmim w=30e-6 l=33.3e-6 m=1
XC3 outp cmsen cap_cmim w=5.8e-6 l=5.8e-6 m=1
XR1 outp rsp vss rppd w=0.5e-6 l=96e-6 m=1 b=0
XR2 rsp cmsen vss rppd w=0.5e-6 l=96e-6 m=1 b=0
XR5 cmsen vss vss rppd w=0.5e-6 l=96e-6 m=1 b=0
**.ends
"""

EXTRACTED = """* bedsha_opamp, extracted by Magic
.subckt bedsha_opamp vdd vss inp inn outp outn
X44 sp outp cap_cmim l=33.3u w=30u
X604 outp cmsen cap_cmim l=5.8u w=5.8u
X320 outp net_0 vss rppd l=48u w=0.5u
X489 net_1 net_0 vss rppd l=48u w=0.5u
X201 net_1 net_2 vss rppd l=48u w=0.5u
X548 cmsen net_2 vss rppd l=48u w=0.5u
X169 vss net_8 vss rppd l=48u w=0.5u
X638 cmsen net_8 vss rppd l=48u w=0.5u
Rfloat0 net_0_95 0 1e15
X7 tail inp fold_p vss sg13_lv_nmos w=4e-05 l=0.5u ng=4 ad=1 as=1 pd=1 ps=1
X53 fold_n inn tail vss sg13_lv_nmos w=4e-05 l=0.5u ng=8 ad=1 as=1 pd=1 ps=1
X41 vdd cm fold_p vdd sg13_lv_pmos w=9e-05 l=0.5u ng=18 ad=1 as=1 pd=1 ps=1
X3 sp vbcn o1p vss sg13_lv_nmos w=0.0002 l=0.5u ng=40 ad=1 as=1 pd=1 ps=1
X0 vss ibias sp vss sg13_lv_nmos w=0.00012 l=1u ng=24 ad=1 as=1 pd=1 ps=1
X307 ns o1p vss vss sg13_lv_nmos w=8e-06 l=1u ng=2 ad=1 as=1 pd=1 ps=1
X501 vss vss vss vss sg13_lv_nmos w=1e-05 l=0.5u ng=2 ad=1 as=1 pd=1 ps=1
X696 tail tail tail vss sg13_lv_nmos w=5e-06 l=0.5u ng=1 ad=1 as=1 pd=1 ps=1
.ends bedsha_opamp
"""


def cells_file(folder, text=EXTRACTED):
    (folder / "cells.spice").write_text(text)
    (folder / "schematic.spice").write_text(SCHEMATIC)
    return folder / "cells.spice", folder / "schematic.spice"


def schematic_cells(folder):
    text = SCHEMATIC.replace("**.subckt", ".subckt").replace("**.ends", ".ends")
    return cells_file(folder, "* bedsha_opamp\n" + text)


def test_extracted_devices_take_their_schematic_names(tmp_path):
    opamp = devices.Opamp(*cells_file(tmp_path))
    assert opamp.names == {"x7": "m1", "x53": "m2", "x41": "m5", "x3": "m7", "x0": "m9", "x307": "m15",
                           "x501": "dummy", "x696": "dummy", "x44": "c1", "x604": "c3", "x320": "r1/r2", "x489": "r1/r2", "x201": "r1/r2",
                           "x548": "r1/r2", "x169": "r5", "x638": "r5", "rfloat0": "dummy"}


def test_a_device_with_two_terminals_apart_is_no_dummy(tmp_path):
    text = EXTRACTED.replace("X696 tail tail tail vss", "X696 tail tail fold_p vss")
    with pytest.raises(MeasurementError, match="x696"):
        devices.Opamp(*cells_file(tmp_path, text))


def test_schematic_devices_keep_their_names(tmp_path):
    opamp = devices.Opamp(*schematic_cells(tmp_path))
    assert opamp.name("xm9") == "m9" and opamp.name("xr1") == "r1" and opamp.name("xr5") == "r5"


@pytest.mark.parametrize("wrong", ["X0 vss ibias sp vss sg13_lv_nmos w=0.0001 l=1u", "X0 vss ibias sn vss sg13_lv_nmos w=0.00012 l=1u",
                                   "X0 vss ibias sp vss sg13_lv_pmos w=0.00012 l=1u"])
def test_an_extracted_device_without_its_schematic_device_fails(tmp_path, wrong):
    text = EXTRACTED.replace("X0 vss ibias sp vss sg13_lv_nmos w=0.00012 l=1u", wrong)
    with pytest.raises(MeasurementError, match="x0"):
        devices.Opamp(*cells_file(tmp_path, text))


def test_a_resistor_run_the_schematic_lacks_fails(tmp_path):
    text = EXTRACTED.replace("X548 cmsen net_2", "X548 outn net_2")
    with pytest.raises(MeasurementError, match="no schematic resistor"):
        devices.Opamp(*cells_file(tmp_path, text))


@pytest.mark.parametrize("name, group", [("m1", "input_pair"), ("md2", "input_pair"), ("m5a", "folding"),
                                         ("m6", "folding"), ("m8", "cascodes"), ("m10", "sinks"),
                                         ("m14", "second_stage"), ("mcs2", "second_stage"), ("c1s", "second_stage"),
                                         ("m20c", "cmfb1"), ("mri1", "cmfb1"), ("mt27", "cmfb2"), ("r1/r2", "cmfb2"),
                                         ("mb19c", "bias"), ("m0c", "bias"), ("ms1", "bias"), ("dummy", "dummy")])
def test_opamp_groups(name, group):
    assert devices.opamp_group(name) == group


@pytest.mark.parametrize("name", ["mq1", "m29", "r9", "m1/mb1"])
def test_a_device_in_no_group_fails(name):
    with pytest.raises(MeasurementError, match="group"):
        devices.opamp_group(name)


def test_an_instance_in_no_group_fails():
    assert devices.bench_group("xs3n") == "s3" and devices.bench_group("xopamp_s") == "sample_configuration"
    with pytest.raises(MeasurementError, match="xnew"):
        devices.bench_group("xnew")


def show_table(columns):
    """ngspice's show table: devices in blocks of three, each name cut to 21 characters."""
    lines = [" PSP103VA: A simulator independent device loaded with OSDI"]
    names = list(columns)
    for start in range(0, len(names), 3):
        block = names[start:start + 3]
        lines.append("     device " + " ".join(f"{name[:21]:>21}" for name in block))
        lines.append("      model " + " ".join(f"{'m':>21}" for _ in block))
        for key in ("ids", "vds", "vdss", "gm"):
            lines.append(f"{key:>11} " + " ".join(f"{columns[name][key]:>21}" for name in block))
        lines.append("")
    lines.append(" Capacitor: Fixed capacitor")
    lines.append("     device     c.xload_p.c1")
    lines.append("      model        cmim_core")
    lines.append("        vds        ?????????")
    return "\n".join(lines) + "\n"


DC_POINT = {"x7": (0.45, 0.13, 1.6e-3), "x53": (0.45, 0.13, 1.6e-3), "x41": (0.30, 0.20, 2.4e-3),
            "x3": (0.40, 0.15, 3.2e-3), "x0": (0.25, 0.19, 2.0e-3), "x307": (0.05, 0.2, 1e-4),
            "x501": (0.0, 0.0, 0.0)}


def write_dc_point(folder, point=DC_POINT, prefix="n.xopamp.{}.nsg13_lv_nmos"):
    columns = {prefix.format(name): {"ids": "1e-4", "vds": repr(vds), "vdss": repr(vdss), "gm": repr(gm)}
               for name, (vds, vdss, gm) in point.items()}
    columns["n.xbias.xm1.nsg13_lv_nmos"] = {"ids": "1e-5", "vds": "0.3", "vdss": "0.1", "gm": "1e-4"}
    (folder / "loop_op.txt").write_text(show_table(columns))


def test_dc_point_figures(tmp_path):
    cells, schematic = cells_file(tmp_path)
    write_dc_point(tmp_path)
    figures, smallest = post.op_figures(tmp_path, cells, schematic)
    assert figures["sat_margin_mv_m1"] == pytest.approx(320) and figures["sat_margin_mv_m5"] == pytest.approx(100)
    assert figures["sat_margin_mv_m15"] == pytest.approx(-150)
    # m15 runs in triode by design, so the smallest margin is m9's
    assert smallest == "m9" and figures["sat_margin_min_mv"] == pytest.approx(60)
    assert figures["gm_m1_ms"] == pytest.approx(1.6) and figures["gm7_gm1"] == pytest.approx(2.0)
    assert figures["gm5_gm1"] == pytest.approx(1.5) and figures["gm9_gm1"] == pytest.approx(1.25)
    assert figures["gm7_beta_gm1"] == pytest.approx(2.0 / 0.86)
    assert "gm_m5a_ms" not in figures and "sat_margin_mv_dummy" not in figures


def test_smallest_margin_in_both_orders(tmp_path):
    cells, schematic = cells_file(tmp_path)
    for low, high in (("x0", "x41"), ("x41", "x0")):
        point = dict(DC_POINT)
        point[low], point[high] = (0.25, 0.22, 2.0e-3), (0.45, 0.10, 2.0e-3)
        write_dc_point(tmp_path, point)
        figures, smallest = post.op_figures(tmp_path, cells, schematic)
        assert smallest == {"x0": "m9", "x41": "m5"}[low] and figures["sat_margin_min_mv"] == pytest.approx(30)


def test_names_that_ngspice_cut_short(tmp_path):
    cells, schematic = cells_file(tmp_path)
    write_dc_point(tmp_path, prefix="n.xopamp.{}.nsg13_lv_nmos_long")
    figures, _ = post.op_figures(tmp_path, cells, schematic)
    assert figures["sat_margin_mv_m7"] == pytest.approx(250)


def test_the_schematic_dc_point(tmp_path):
    cells, schematic = schematic_cells(tmp_path)
    point = {"xm" + name: value for name, value in zip(("1", "2", "5", "7", "9", "15"), DC_POINT.values())}
    write_dc_point(tmp_path, point)
    figures, smallest = post.op_figures(tmp_path, cells, schematic)
    assert smallest == "m9" and figures["gm7_gm1"] == pytest.approx(2.0)


def test_a_device_without_its_dc_point_fails(tmp_path):
    cells, schematic = cells_file(tmp_path)
    point = dict(DC_POINT)
    del point["x3"]
    write_dc_point(tmp_path, point)
    with pytest.raises(MeasurementError, match="m7"):
        post.op_figures(tmp_path, cells, schematic)


@pytest.mark.parametrize("damage", [lambda text: text.replace("0.45", "0.4x5", 1),
                                    lambda text: text.replace("      1e-4\n", "\n", 1),
                                    lambda text: "", None])
def test_garbled_or_missing_dc_point_fails(tmp_path, damage):
    cells, schematic = cells_file(tmp_path)
    write_dc_point(tmp_path)
    path = tmp_path / "loop_op.txt"
    if damage is None:
        path.unlink()
    else:
        path.write_text(damage(path.read_text()))
    with pytest.raises(MeasurementError):
        post.op_figures(tmp_path, cells, schematic)


def test_a_dc_point_of_an_unplaced_device_fails(tmp_path):
    text = EXTRACTED.replace(".ends", "X900 q1 q1 vss vss sg13_lv_nmos w=1e-05 l=1u\n.ends")
    schematic = SCHEMATIC.replace("**.ends", "XMq1 q1 q1 vss vss sg13_lv_nmos w=10u l=1u\n**.ends")
    cells, path = cells_file(tmp_path, text)
    path.write_text(schematic)
    point = dict(DC_POINT, x900=(0.5, 0.2, 1e-4))
    write_dc_point(tmp_path, point)
    with pytest.raises(MeasurementError, match="mq1"):
        post.op_figures(tmp_path, cells, path)


FREQUENCIES = np.logspace(3, 10, 141)


def write_spectrum(folder, densities, total_uv):
    names = ["frequency", "onoise_spectrum", *(f"onoise_{name}" for name in densities)]
    spectrum = np.sqrt(sum(np.asarray(d) ** 2 for d in densities.values()))
    columns = [FREQUENCIES, spectrum, *densities.values()]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCIES)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(FREQUENCIES)):
        lines.append(f" {point}\t{columns[0][point]:.12e}")
        lines += [f"\t{column[point]:.12e}" for column in columns[1:]]
    (folder / "hold_spectrum.raw").write_text("\n".join(lines) + "\n")
    (folder / "hold_total.txt").write_text(f"hold_noise_uv\n{total_uv}\n")


def known_spectrum():
    """Input pair flat at 10 nV/rtHz to 10 GHz (1 mV rms); m9 a pole at 1 MHz of 100 nV/rtHz (about 125 uV)."""
    flat = np.full_like(FREQUENCIES, 10e-9)
    pole = 100e-9 / np.sqrt(1 + (FREQUENCIES / 1e6) ** 2)
    pole_uv = 1e6 * math.sqrt(1e-14 * 1e6 * (math.atan(1e4) - math.atan(1e-3)))
    flat_uv = 1e6 * math.sqrt(1e-16 * (1e10 - 1e3))
    densities = {"n.xopamp.x7.nsg13_lv_nmos": flat, "n.xopamp.x7.nsg13_lv_nmos_idid": flat,
                 "n.xopamp.x0.nsg13_lv_nmos": pole, "r.xtrim.x4.r1": 0.1 * pole, "rcmi": 0 * flat}
    return densities, flat_uv, pole_uv


def test_noise_by_group(tmp_path):
    densities, flat_uv, pole_uv = known_spectrum()
    total = math.hypot(flat_uv, pole_uv, 0.1 * pole_uv)
    write_spectrum(tmp_path, densities, total)
    figures = post.noise_figures(tmp_path, *cells_file(tmp_path))
    assert figures["hold_noise_input_pair_uv"] == pytest.approx(flat_uv, rel=1e-3)
    assert figures["hold_noise_sinks_uv"] == pytest.approx(pole_uv, rel=2e-3)
    assert figures["hold_noise_dac_uv"] == pytest.approx(0.1 * pole_uv, rel=2e-3)
    assert figures["hold_noise_opamp_uv"] == pytest.approx(math.hypot(flat_uv, pole_uv), rel=2e-3)
    assert figures["hold_noise_folding_uv"] == 0 and figures["hold_noise_other_uv"] == 0


def test_noise_groups_that_miss_the_total_fail(tmp_path):
    densities, flat_uv, pole_uv = known_spectrum()
    write_spectrum(tmp_path, densities, 1.02 * math.hypot(flat_uv, pole_uv, 0.1 * pole_uv))
    with pytest.raises(MeasurementError, match="add up"):
        post.noise_figures(tmp_path, *cells_file(tmp_path))


@pytest.mark.parametrize("name", ["n.xopamp.x999.nsg13_lv_nmos", "n.xnew.xm1.nsg13_lv_nmos"])
def test_noise_of_an_unplaced_device_fails(tmp_path, name):
    densities, flat_uv, pole_uv = known_spectrum()
    densities[name] = 0 * densities["rcmi"]
    write_spectrum(tmp_path, densities, math.hypot(flat_uv, pole_uv, 0.1 * pole_uv))
    with pytest.raises(MeasurementError, match="x999|xnew"):
        post.noise_figures(tmp_path, *cells_file(tmp_path))


@pytest.mark.parametrize("damage", ["values", "header", "total", "negative"])
def test_garbled_noise_files_fail(tmp_path, damage):
    densities, flat_uv, pole_uv = known_spectrum()
    write_spectrum(tmp_path, densities, math.hypot(flat_uv, pole_uv, 0.1 * pole_uv))
    raw = tmp_path / "hold_spectrum.raw"
    if damage == "values":
        raw.write_text("\n".join(raw.read_text().splitlines()[:-3]) + "\n")
    elif damage == "header":
        raw.write_text(raw.read_text().replace("No. Points", "Points"))
    elif damage == "total":
        (tmp_path / "hold_total.txt").write_text("hold_noise_uv\nnan\n")
    else:
        raw.write_text(raw.read_text().replace("\t1.000000000000e-08", "\t-1.000000000000e-08"))
    with pytest.raises(MeasurementError):
        post.noise_figures(tmp_path, *cells_file(tmp_path))


def test_power_law_integral():
    frequencies = np.logspace(0, 4, 9)
    assert devices.integrate(frequencies, 1 / frequencies) == pytest.approx(math.log(1e4))
    assert devices.integrate(frequencies, frequencies ** -2) == pytest.approx(1 - 1e-4)
    with pytest.raises(MeasurementError):
        devices.integrate(frequencies[::-1], frequencies)
