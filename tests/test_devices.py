"""Device tables, lookup and fits, on the committed slice in tests/cases/tables (python -m tubrik.devices.table)."""
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES
from tubrik.devices import sweep
from tubrik.devices.fit import fit_table, vt_v
from tubrik.devices.table import DeviceTable, TableError, Tables, read_table
from tubrik.kit import NFET, PFET, Kit, KitError

SLICE = CASES / "tables"


@pytest.fixture(scope="module")
def tables():
    return Tables(SLICE)


def second_simulation(tmp_path, device, l_um, vgs_v, vds_v, vsb_v, w_um=5.0):
    """Figures of one device a um of width, from .op finite differences and .ac gate currents (tt, 27 C)."""
    sign = -1 if device == PFET else 1
    step = {"vgs": 0.001, "vds": 0.01, "vsb": 0.001}
    points = {"id0": (vgs_v, vds_v, vsb_v)}
    for name, (dg, dd, db) in {"vgs": (1, 0, 0), "vds": (0, 1, 0), "vsb": (0, 0, 1)}.items():
        for side, factor in (("p", 1), ("m", -1)):
            delta = factor * step[name]
            points[f"{name}{side}"] = (vgs_v + dg * delta, vds_v + dd * delta, vsb_v + db * delta)
    lines = ["* second simulation of one table point", f".lib {Kit().models} tt", ".temp 27",
             f".option {sweep.OPTIONS}", "Vg g 0 dc 0 ac 0", "Vd d 0 dc 0 ac 0", "Vs s 0 dc 0 ac 0", "Vb b 0 dc 0",
             f"XM d g s b {device} w={w_um:g} l={l_um:g}", ".control", "set num_threads=1", "set numdgt=12"]
    for name, (vg, vd, vb) in points.items():
        lines += [f"alter Vg dc = {sign * vg:.6f}", f"alter Vd dc = {sign * vd:.6f}", f"alter Vb dc = {-sign * vb:.6f}",
                  "op", f"let {name} = abs(i(Vd))", f"print {name}"]
    lines += [f"alter Vg dc = {sign * vgs_v:.6f}", f"alter Vd dc = {sign * vds_v:.6f}",
              f"alter Vb dc = {-sign * vsb_v:.6f}"]
    # gate current of a 1 V ac source on the gate, the drain, the source in turn: cgg, -cgd, -cgs
    for source, name, sense in (("Vg", "cgg", "-"), ("Vd", "cgd", ""), ("Vs", "cgs", "")):
        lines += [f"alter {source} ac = 1", "ac lin 1 1e6 1e6",
                  f"let {name} = {sense}imag(i(Vg)) / (2 * pi * 1e6)", f"print {name}", f"alter {source} ac = 0"]
    lines += [".endc", ".end", ""]
    (tmp_path / "point.sp").write_text("\n".join(lines))
    run = subprocess.run(["ngspice", "-b", "point.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    assert run.returncode == 0 and len(values) == len(points) + 3, run.stdout + run.stderr
    got = {name: float(value) / w_um for name, value in values.items()}
    return {"id_a_um": got["id0"],
            "gm_s_um": (got["vgsp"] - got["vgsm"]) / (2 * step["vgs"]),
            "gds_s_um": (got["vdsp"] - got["vdsm"]) / (2 * step["vds"]),
            # a larger Vsb lowers the current: gmb is the current's fall with it
            "gmb_s_um": (got["vsbm"] - got["vsbp"]) / (2 * step["vsb"]),
            "cgg_f_um": got["cgg"], "cgd_f_um": got["cgd"], "cgs_f_um": got["cgs"]}


@pytest.mark.parametrize("device, vgs_v", [(NFET, 0.3625), (PFET, 0.7625)])
def test_weak_inversion_gm_id_matches_a_direct_op(tables, tmp_path, device, vgs_v):
    # off the slice's 50 mV grid, 0.25 V under the kit's threshold: the lookup interpolates
    table = tables.get(device, "tt", 27)
    gm_id = table.value("gm_s_um", 0.8, vgs_v, 0.9) / table.value("id_a_um", 0.8, vgs_v, 0.9)
    assert gm_id < 1 / vt_v(27)  # no device beats n = 1
    direct = second_simulation(tmp_path, device, 0.8, vgs_v, 0.9, 0.0)
    assert gm_id == pytest.approx(direct["gm_s_um"] / direct["id_a_um"], rel=0.05)
    assert table.value("id_a_um", 0.8, vgs_v, 0.9) == pytest.approx(direct["id_a_um"], rel=0.05)


@pytest.mark.parametrize("device, vgs_v", [
    (NFET, 0.3625),
    pytest.param(PFET, 0.7625, marks=pytest.mark.xfail(strict=True, reason="listed miss (tests/misses.md): the pfet's "
                 "local slope factor varies across the fit's window, so its gm/ID here is above 1/(n Vt) of the fit")),
])
def test_weak_inversion_gm_id_lies_below_one_over_n_vt_of_the_fit(tables, device, vgs_v):
    table = tables.get(device, "tt", 27)
    gm_id = table.value("gm_s_um", 0.8, vgs_v, 0.9) / table.value("id_a_um", 0.8, vgs_v, 0.9)
    assert gm_id < 1.02 / (fit_table(table, 0.8).n * vt_v(27))


@pytest.mark.parametrize("device, vgs_v, vsb_v", [(NFET, 0.7, 0.3), (PFET, 1.2, 0.3)])
def test_every_table_figure_against_a_direct_op_and_ac(tables, tmp_path, device, vgs_v, vsb_v):
    # a grid point of the slice above threshold, with body bias, so gmb and the capacitances are not negligible
    table = tables.get(device, "tt", 27)
    direct = second_simulation(tmp_path, device, 0.8, vgs_v, 0.9, vsb_v)
    for name, value in direct.items():
        assert table.value(name, 0.8, vgs_v, 0.9, vsb_v) == pytest.approx(value, rel=0.05), name


def test_set_with_a_missing_corner_fails(tmp_path):
    shutil.copytree(SLICE, tmp_path / "t")
    (tmp_path / "t" / f"{PFET}.ss.85.tbl").unlink()
    with pytest.raises(TableError, match=r"corner ss, 85 C"):
        Tables(tmp_path / "t")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(TableError, match="make tables"):
        Tables(tmp_path / "none")


def edited_copy(tmp_path, old, new, count=1):
    path = tmp_path / f"{NFET}.tt.27.tbl"
    text = (SLICE / path.name).read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))
    return path


def test_garbled_line_fails_with_its_number(tmp_path):
    path = edited_copy(tmp_path, "\n0.8 0.35 0.9 0 ", "\n0.8 0.35 0.9 O ")
    with pytest.raises(TableError, match=r"\.tbl:\d+: garbled line"):
        read_table(path)


def test_table_of_an_unknown_device_fails(tmp_path, tables):
    path = edited_copy(tmp_path, f"# device {NFET}", "# device nokit")
    with pytest.raises(TableError, match="unknown device 'nokit'"):
        read_table(path)
    with pytest.raises(TableError, match="unknown device 'nokit'"):
        tables.get("nokit", "tt", 27)
    with pytest.raises(TableError, match="unknown device 'nokit'"):
        Tables(SLICE, devices=("nokit",))


def test_table_short_of_its_grid_fails(tmp_path):
    text = (SLICE / f"{NFET}.tt.27.tbl").read_text().splitlines()
    path = tmp_path / f"{NFET}.tt.27.tbl"
    path.write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(TableError, match="do not fill the grid"):
        read_table(path)


def test_table_that_names_no_generator_fails(tmp_path):
    path = edited_copy(tmp_path, "# generated by", "# written by")
    with pytest.raises(TableError, match="line 1"):
        read_table(path)


def test_point_off_the_table_fails(tables):
    table = tables.get(NFET, "tt", 27)
    with pytest.raises(TableError, match="L 0.5 um is not a length"):
        table.value("id_a_um", 0.5, 0.5, 0.9)
    with pytest.raises(TableError, match="vds_v 1.2 outside"):
        table.value("id_a_um", 0.8, 0.5, 1.2)


@pytest.mark.parametrize("device", [NFET, PFET])
def test_fit_threshold_against_the_table_vth_column(tables, device):
    table = tables.get(device, "tt", 27)
    fit = fit_table(table, 0.8)
    kit_vth = table.value("vth_v", 0.8, fit.vth_v, 0.1)
    # about 0.6 V (nfet) and 1.0 V (pfet): a threshold of the wrong sign is 1.2-2 V off
    assert fit.vth_v == pytest.approx(kit_vth, abs=0.05)


@pytest.mark.parametrize("device, vgs_v", [(NFET, 0.35), (PFET, 0.75)])
def test_fit_parameters_against_the_table_by_hand(tables, device, vgs_v):
    table = tables.get(device, "tt", 27)
    fit = fit_table(table, 0.8)
    vt = vt_v(27)
    # weak inversion: gm/ID = 1 / (n Vt)
    gm_id = table.value("gm_s_um", 0.8, vgs_v, 0.9) / table.value("id_a_um", 0.8, vgs_v, 0.9)
    assert 1 / (fit.n * vt) == pytest.approx(gm_id, rel=0.1)
    # DIBL: the current's rise from Vds 0.1 to 0.9 V at one Vgs is exp(0.8 eta / (n Vt)) times the Vds factor
    rise = table.value("id_a_um", 0.8, vgs_v, 0.9) / table.value("id_a_um", 0.8, vgs_v, 0.1)
    factor = -math.expm1(-0.9 / vt) / -math.expm1(-0.1 / vt)
    assert rise == pytest.approx(math.exp(0.8 * fit.eta / (fit.n * vt)) * factor, rel=0.1)
    # the subthreshold model with the fitted I0 gives the table's current
    model = fit.i0_a / 0.8 * math.exp((vgs_v - fit.vth_v + fit.eta * 0.9) / (fit.n * vt)) * -math.expm1(-0.9 / vt)
    assert model == pytest.approx(table.value("id_a_um", 0.8, vgs_v, 0.9), rel=0.1)


def test_fit_residual_is_the_rms_of_its_points(tables):
    table = tables.get(NFET, "tt", 27)
    fit = fit_table(table, 0.8)
    vgs = table.grid["vgs_v"]
    errors = []
    for vds in table.grid["vds_v"]:
        vth = np.array([table.value("vth_v", 0.8, v, vds) for v in vgs])
        for v in vgs[(vgs - vth >= -0.3) & (vgs - vth <= 0.1)]:
            errors.append(fit.id_a_um(v, vds) / table.value("id_a_um", 0.8, v, vds) - 1)
    assert len(errors) == fit.points
    assert fit.rms_pct == pytest.approx(100 * math.sqrt(sum(e * e for e in errors) / len(errors)), rel=1e-6)


def test_lookup_by_gm_id_returns_that_bias(tables):
    table = tables.get(NFET, "tt", 27)
    point = table.by_gm_id(20.0, 0.8, 0.9)
    gm = table.value("gm_s_um", 0.8, point["vgs_v"], 0.9)
    assert gm / point["id_a_um"] == pytest.approx(20.0, rel=0.02)
    assert point["ft_hz"] == pytest.approx(gm / (2 * math.pi * table.value("cgg_f_um", 0.8, point["vgs_v"], 0.9)))
    assert point["gm_gds"] == pytest.approx(gm / table.value("gds_s_um", 0.8, point["vgs_v"], 0.9))


def test_gm_id_just_past_the_peak_fails(tables):
    table = tables.get(NFET, "tt", 27)
    peak = table.gm_id_curve(0.8, 0.9)[1][0]
    table.by_gm_id(peak - 0.01, 0.8, 0.9)
    with pytest.raises(TableError, match="outside"):
        table.by_gm_id(peak + 0.01, 0.8, 0.9)


def synthetic(gm_id):
    """A one-length table whose gm/ID along Vgs is the given list (id = 1, gm = gm/ID)."""
    count = len(gm_id)
    shape = (1, 1, 1, count)
    figures = {name: np.ones(shape) for name in ("id_a_um", "gds_s_um", "gmb_s_um", "cgg_f_um", "cgs_f_um",
                                                  "cgd_f_um", "vth_v")}
    figures["gm_s_um"] = np.array(gm_id, float).reshape(shape)
    grid = {"l_um": np.array([1.0]), "vsb_v": np.array([0.0]), "vds_v": np.array([0.9]),
            "vgs_v": np.arange(count) * 0.1}
    return DeviceTable("synthetic", NFET, "tt", 27, 5.0, grid, figures)


@pytest.mark.parametrize("curve, expected_v", [
    ([10, 30, 20, 15, 17, 12], 0.25),   # falls through 17.5 first, then the hump crosses it again
    ([10, 30, 25, 18, 17.5, 12], 0.4),  # the hump sits before the crossing: reached once, at the grid point
])
def test_gm_id_named_twice_takes_the_lowest_bias(curve, expected_v):
    assert synthetic(curve).vgs_at_gm_id(17.5, 1.0, 0.9) == pytest.approx(expected_v)


def test_sweep_of_an_unknown_device_fails(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        sweep.run_one(Kit(), "nokit", "tt", 27, tmp_path)


def test_sweep_that_prints_an_ngspice_error_leaves_no_table(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: unknown subckt: xm0'\nexit 0\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    assert sweep.run_all(tmp_path / "t", 1, devices=(NFET,), corners=("tt",), temps=(27,)) == 1
    assert not list((tmp_path / "t").glob("*.tbl*"))


def test_sweep_output_of_the_wrong_shape_fails():
    with pytest.raises(sweep.SweepError, match="shape"):
        sweep.table_rows(np.zeros((10, 3)), NFET, sweep.LENGTHS_UM)


def test_sweep_reproduces_the_committed_slice(tmp_path, monkeypatch):
    # one real run on the slice's own grid: the committed slice is what the sweep writes today
    monkeypatch.setattr(sweep, "LENGTHS_UM", (0.15, 0.8))
    monkeypatch.setattr(sweep, "VDS_V", (0.1, 0.9))
    monkeypatch.setattr(sweep, "VSB_V", (0.0, 0.3))
    monkeypatch.setattr(sweep, "VGS_STEP_V", 0.05)
    made = read_table(sweep.run_one(Kit(), PFET, "ss", -40, tmp_path))
    kept = read_table(SLICE / f"{PFET}.ss.-40.tbl")
    for axis in kept.grid:
        assert np.allclose(made.grid[axis], kept.grid[axis])
    for name in kept.figures:
        # fA currents settle to a few 1e-4 of themselves at abstol 1e-18 A, by the sweep's step
        assert np.allclose(made.figures[name], kept.figures[name], rtol=1e-3, atol=0), name
