import pytest

from tubrik import design
from tubrik.design import DesignError


def test_committed_design_point_loads():
    point = design.load("designs/wakeclk.toml")
    assert point.cell("tub_inv") == {"wp_um": 7.0, "wn_um": 6.8, "lp_um": 0.8, "ln_um": 0.8, "nfp": 2, "nfn": 2}
    assert point.stages == 3


def test_missing_design_point_fails(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        design.load(tmp_path / "none.toml")


def test_garbled_design_point_fails(design_copy):
    design_copy.write_text(design_copy.read_text().replace("wp_um = 7.0", "wp_um = = 7.0"))
    with pytest.raises(DesignError, match="unreadable"):
        design.load(design_copy)


def test_missing_size_fails(design_copy):
    design_copy.write_text(design_copy.read_text().replace("wn_um = 6.8", ""))
    with pytest.raises(DesignError, match="wn_um"):
        design.load(design_copy)


@pytest.mark.parametrize("value", ["-7.0", '"7"', "0", "true"])
def test_size_not_a_positive_number_fails(design_copy, value):
    design_copy.write_text(design_copy.read_text().replace("wp_um = 7.0", f"wp_um = {value}"))
    with pytest.raises(DesignError, match="wp_um"):
        design.load(design_copy)


def test_fingers_not_whole_fail(design_copy):
    design_copy.write_text(design_copy.read_text().replace("nfp = 2", "nfp = 2.0"))
    with pytest.raises(DesignError, match="nfp"):
        design.load(design_copy)


def test_unknown_key_fails(design_copy):
    design_copy.write_text(design_copy.read_text().replace("nfn = 2", "nfn = 2\nwn = 3.0"))
    with pytest.raises(DesignError, match="does not know: wn"):
        design.load(design_copy)


@pytest.mark.parametrize("stages", ["2", "1", "4"])
def test_ring_of_even_or_too_few_stages_fails(design_copy, stages):
    design_copy.write_text(design_copy.read_text().replace("stages = 3", f"stages = {stages}"))
    with pytest.raises(DesignError, match="stages"):
        design.load(design_copy)
