import shutil
import subprocess

import pytest

from conftest import ROOT

REVIEW = ROOT / "benches" / "review"


def run_broken_copy(tmp_path, deck, include, old, new):
    """Run a copy of a review deck with one line of its own text replaced; returns (exit code, output)."""
    folder = tmp_path / "benches"
    folder.mkdir()
    for name in (deck, include):
        if name:
            shutil.copy(REVIEW / name, folder / name)
    target = folder / (include or deck)
    text = target.read_text()
    assert text.count(old) == 1, f"{old!r} is not one line of {target.name}"
    target.write_text(text.replace(old, new))
    run = subprocess.run(["ngspice", "-b", str(folder / deck)], cwd=tmp_path, capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


@pytest.mark.parametrize("deck, include, old", [
    ("pres_duty_tt.sp", "pres_duty.inc", "    tran 1n $&stop uic\n"),
    ("pres_free_ss.sp", None, "  tran 1n $&stop uic\n"),
])
def test_run_short_of_its_stop_time_stops_the_deck(tmp_path, deck, include, old):
    # meas avg clips its window to a short run, or reads 0 past its end, without an error
    code, out = run_broken_copy(tmp_path, deck, include, old, old.replace("$&stop", "10u"))
    assert code == 1
    assert "short of" in out


def test_measure_with_no_value_stops_the_deck(tmp_path):
    code, out = run_broken_copy(tmp_path, "pres_duty_tt.sp", "pres_duty.inc",
                                "    meas tran ia avg i(Vx) from=$&t1 to=$&t2\n",
                                "    meas tran ia avg i(Vnone) from=$&t1 to=$&t2\n")
    assert code == 1
    assert "gave no mean current" in out


def test_sweep_short_of_its_end_stops_the_loop_deck(tmp_path):
    code, out = run_broken_copy(tmp_path, "loop_critical_gain.sp", None, "ac dec 200 10 1meg\n",
                                "ac dec 200 10 100k\n")
    assert code == 1
    assert "short of 1 MHz" in out


def test_crossing_that_never_comes_stops_the_loop_deck(tmp_path):
    code, out = run_broken_copy(tmp_path, "loop_critical_gain.sp", None, "meas ac f180_hz when ph_deg=-180\n",
                                "meas ac f180_hz when ph_deg=-1800\n")
    assert code == 1
    assert "the sweep gave no" in out
