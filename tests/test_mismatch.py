import math
import re
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

from tubrik.devices.mismatch import sigma_vth_mv, slope_mv_um
from tubrik.kit import NFET, PFET, Kit, KitError

# a trimmed copy of the kit's four files that hold the draw: tt_mm section, globals, tt shifts, the two subckts
CASE = Path(__file__).resolve().parent / "fixtures" / "mismatch"
COMBINED = "sky130A/libs.tech/combined"


def fake_kit(tmp_path, file=None, old=None, new=None):
    """A kit folder from the trimmed copy, with one piece of text of one file replaced (the text must be there)."""
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    if file:
        path = tmp_path / COMBINED / file
        text = path.read_text()
        assert old in text, f"{old!r} not in {path}"
        path.write_text(text.replace(old, new))
    return Kit(root=tmp_path)


def test_slopes_are_the_kits_matching_constants():
    # models_global.spice: sw_mm_vth0_..._nfet_01v8 = 3.356e-03, ..._pfet_01v8 = 5.856e-03 (V um)
    assert slope_mv_um(NFET) == pytest.approx(3.356, rel=1e-9)
    assert slope_mv_um(PFET) == pytest.approx(5.856, rel=1e-9)


def test_nfet_w1_l015_by_hand():
    # slope / sqrt(W L mult) times the geometric factor of the nfet's delvto, mismatch_factor = MC_MM_SWITCH = 1
    by_hand = 3.356 / math.sqrt(1 * 0.15 * 1) * (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 1 + 0.965) \
        * (0.001 * 56 / (1 * 0.15) + 0.999)  # = 8.6652 * 1.41867 * 1.21 * 1.37233 = 20.413 mV
    assert sigma_vth_mv(NFET, 1, 0.15) == pytest.approx(by_hand, rel=1e-6)


def test_pfet_w1_l1_by_hand_has_no_geometric_factor():
    # the pfet's delvto scales its corner shift by W and L but adds the draw unscaled: 5.856 / sqrt(1 * 1 * 1)
    assert sigma_vth_mv(PFET, 1, 1) == pytest.approx(5.856, rel=1e-6)


@pytest.mark.parametrize("device, w_um, l_um", [(NFET, 1, 0.15), (NFET, 6.8, 0.8), (PFET, 2, 0.15)])
def test_mult_4_halves_sigma(device, w_um, l_um):
    # mult enters under the square root only; the geometric factor is of W and L alone
    assert sigma_vth_mv(device, w_um, l_um, m=4) == pytest.approx(sigma_vth_mv(device, w_um, l_um) / 2, rel=1e-12)


def test_pfet_four_times_the_area_halves_sigma():
    assert sigma_vth_mv(PFET, 4, 0.5) == pytest.approx(sigma_vth_mv(PFET, 1, 0.5) / 2, rel=1e-12)


def test_unknown_device_fails():
    with pytest.raises(KitError, match="'nokit' is not one of"):
        sigma_vth_mv("nokit", 1, 0.15)
    with pytest.raises(KitError, match="nokit"):
        slope_mv_um("nokit")


def test_size_not_above_zero_fails():
    with pytest.raises(KitError, match="above zero"):
        sigma_vth_mv(NFET, 0, 0.15)


def test_trimmed_copy_gives_the_kits_values(tmp_path):
    # the garbled cases below start from this copy; it must read as the kit does
    kit = fake_kit(tmp_path)
    for device, w_um, l_um in ((NFET, 1, 0.15), (PFET, 2, 0.15)):
        assert sigma_vth_mv(device, w_um, l_um, kit=kit) == sigma_vth_mv(device, w_um, l_um)


def test_missing_model_file_fails(tmp_path):
    kit = fake_kit(tmp_path)
    (tmp_path / COMBINED / "continuous/models_fet.spice").unlink()
    with pytest.raises(KitError, match="unreadable.*models_fet.spice"):
        sigma_vth_mv(NFET, 1, 0.15, kit=kit)


GARBLED = {
    "slope removed": ("continuous/models_global.spice", "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03", "",
                      "sw_mm_vth0_sky130_fd_pr__nfet_01v8 is not set"),
    "mismatch_factor removed": ("sky130.lib.spice", ".param mismatch_factor=1", "", "mismatch_factor is not set"),
    "unknown function": ("continuous/models_fet.spice", "AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet",
                         "AGAUSS(0,1.0,1)/cbrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet", "only sqrt and AGAUSS"),
    "power operator": ("continuous/models_fet.spice", "*(0.035*7/w+0.965)", "*(0.035*7/w+0.965)**2",
                       "Pow is not evaluated"),
    "spice unit suffix": ("continuous/models_fet.spice", "(0.001*56/(w*l)+0.999)}", "(0.001*56/(w*l)+0.999u)}",
                          "not an expression"),
    "draw squared": ("continuous/models_fet.spice", "AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet",
                     "AGAUSS(0,1.0,1)*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet", "not linear"),
    "subckt missing": ("continuous/models_fet.spice", ".subckt  sky130_fd_pr__nfet_01v8 ",
                       ".subckt  sky130_fd_pr__nfet_01v8x ", "no subckt"),
    "delvto missing": ("continuous/models_fet.spice", "+ delvto = {swx_vth", "+ delvtx = {swx_vth", "no delvto"),
    "corner section missing": ("sky130.lib.spice", ".lib tt_mm", ".lib tt_xx", "no section tt_mm"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_model_text_fails(tmp_path, case):
    file, old, new, message = GARBLED[case]
    kit = fake_kit(tmp_path, file, old, new)
    with pytest.raises(KitError, match=message):
        sigma_vth_mv(NFET, 1, 0.15, kit=kit)


# The second simulation: N instances of each device at one size in one tt_mm run, each drawing its own AGAUSS.
N = 200
W_UM, L_UM = 1, 0.15  # the nfet's geometric factor is 2.36 here, so it is tested too
SEED = 11
SOURCE = {NFET: "0", PFET: "vdd"}  # source and body; gate and drain at 0.9 V
PREFIX = {NFET: "n", PFET: "p"}


@pytest.fixture(scope="module")
def simulated_vth(tmp_path_factory):
    """BSIM4 vth of every instance, by device, from one ngspice run."""
    folder = tmp_path_factory.mktemp("mismatch_run")
    lines = ["* mismatch: N instances of each core device", f".lib {Kit().models} tt_mm", ".temp 27",
             ".option gmin=1e-15", "Vdd vdd 0 1.8", "Vgd gd 0 0.9"]
    for device, source in SOURCE.items():
        lines += [f"X{PREFIX[device]}{k} gd gd {source} {source} {device} w={W_UM} l={L_UM}" for k in range(1, N + 1)]
    (folder / "net.cir").write_text("\n".join(lines + [".end", ""]))
    # the draws are made while the netlist is read, so the seed is set before it is sourced
    control = ["* mismatch run", ".control", "set num_threads=1", f"setseed {SEED}", "source net.cir", "op"]
    for device in SOURCE:
        control += [f"print @m.x{PREFIX[device]}{k}.m{device}[vth]" for k in range(1, N + 1)]
    (folder / "run.sp").write_text("\n".join(control + [".endc", ".end", ""]))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "rror" not in output, output[-2000:]
    vth = {}
    for device in SOURCE:
        found = dict(re.findall(r"^@m\.x%s(\d+)\.m%s\[vth\] = (\S+)" % (PREFIX[device], device), run.stdout, re.M))
        assert sorted(found, key=int) == [str(k) for k in range(1, N + 1)], f"{device}: values missing"
        vth[device] = [float(value) for value in found.values()]
    return vth


@pytest.mark.parametrize("device", [NFET, PFET])
def test_simulated_vth_spread_matches_the_formula(simulated_vth, device):
    # the spread, not the mean: tt_mm's process shifts move every instance alike. 200 samples give about 5 %
    # sampling error (one sigma); +-15 % fails a factor of 2 and the nfet/pfet slope swap (1.745)
    sample_mv = 1e3 * statistics.stdev(simulated_vth[device])
    assert sample_mv == pytest.approx(sigma_vth_mv(device, W_UM, L_UM), rel=0.15)
