import re

import pytest

from tubrik.kit import NFET, PFET, RULES_UM, Kit, KitError, nearest_grid_um, rule, snap_um

# Rules that neither Magic's technology file nor KLayout's deck of the kit states with a value: both generate or
# skip these layers (npc, implants), so they come from the periphery rule manual alone.
UNSTATED = {"licon.15", "nsd.1", "nsd.2"}
MAGIC_NAMES = {"difftap": "diff/tap", "m1": "met1", "ct": "mcon"}


def test_unknown_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_kit_missing_under_pdk_root_fails(tmp_path):
    with pytest.raises(KitError, match="not found"):
        Kit("sky130A", root=tmp_path)


@pytest.mark.parametrize("value", [None, ""])
def test_unset_pdk_root_fails_plainly(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()


def test_kit_is_read_from_pdk_root(monkeypatch, tmp_path):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert Kit().path == tmp_path / "sky130A"


def test_layer_file_garbled_fails(tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "klayout" / "tech"
    folder.mkdir(parents=True)
    (folder / "sky130A.lyp").write_text("<layer-properties><name>poly.drawing 66/20</name>")
    with pytest.raises(KitError, match="no layers"):
        Kit("sky130A", root=tmp_path).layers()


def test_unknown_layer_fails():
    with pytest.raises(KitError, match="nolayer.drawing"):
        Kit().layer("nolayer.drawing")


def test_layers_come_from_the_kit_file():
    kit = Kit()
    text = kit.layer_file.read_text()
    for name in ("poly.drawing", "diff.drawing", "met1.label", "nwell.drawing"):
        layer, datatype = kit.layer(name)
        assert f"<name>{name} - {layer}/{datatype}</name>" in text


def test_device_minima_from_magic_generators():
    kit = Kit()
    assert kit.minima_um(NFET) == (0.42, 0.15)
    assert kit.minima_um(PFET) == (0.42, 0.15)
    with pytest.raises(KitError):
        kit.minima_um("sky130_fd_pr__nfet_g5v0d10v5")


def test_unknown_rule_fails():
    with pytest.raises(KitError):
        rule("poly.99")


AREAS = {"li.6", "m1.6", "m2.6"}


def stated_values_um(kit, name):
    """Values (um, or um2 for areas) that the kit's KLayout deck or Magic technology file gives for a rule name.

    A Magic rule stated as a sum ('licon.9 + psdm.5a') also gives its value less the other named rules' values.
    """
    values = set()
    deck = (kit.path / "libs.tech/klayout/drc/sky130A_mr.drc").read_text()
    for message in re.findall(r'\.output\("%s(?:_\w)?",\s*"([^"]*)"\)' % re.escape(name), deck):
        values |= {float(value) for value in re.findall(r":\s*([\d.]+)um", message)}
    family, _, number = name.partition(".")
    names = {name, f"{MAGIC_NAMES.get(family, family)}.{number}"}
    tech = re.sub(r"\\\s*\n\s*", " ", kit.magic_tech.read_text())
    scale = 1e-6 if name in AREAS else 1e-3
    for line in tech.splitlines():
        found = re.search(r'"([^"]*)\(([^)]*)\)"\s*$', line.strip())
        if not found:
            continue
        parts = [part.strip() for part in re.split(r"[+,]", found[2])]
        if not names & set(parts):
            continue
        others = sum(RULES_UM.get(part.replace("psdm.", "psd."), 0) for part in parts if part not in names)
        others = others if "+" in found[2] else 0
        stated = {int(value) * scale for value in re.findall(r"\s(\d+)(?=\s)", line.split('"')[0] + " ")}
        stated |= {float(value) for value in re.findall(r"([\d.]+)um", found[1])}
        values |= {round(value - others, 6) for value in stated}
    return values


@pytest.mark.parametrize("name", sorted(set(RULES_UM) - UNSTATED))
def test_rule_value_is_the_kits(name):
    value = RULES_UM[name]
    stated = stated_values_um(Kit(), name)
    assert any(abs(value - other) < 1e-9 for other in stated), f"{name} = {value}, but the kit states {sorted(stated)}"


def test_rule_value_check_catches_a_wrong_value():
    assert not any(abs(0.16 - other) < 1e-9 for other in stated_values_um(Kit(), "poly.2"))


def test_snap_rounds_up_to_grid():
    assert snap_um(0.281) == 0.285
    assert snap_um(0.28) == 0.28


def test_generator_defaults_read_the_kit_and_refuse_what_it_lacks():
    kit = Kit()
    assert kit.generator_defaults("sky130_fd_pr__nfet_01v8", ("wmin", "lmin")) == {"wmin": 0.42, "lmin": 0.15}
    with pytest.raises(KitError, match="no defaults of nokit"):
        kit.generator_defaults("nokit", ("wmin",))
    with pytest.raises(KitError, match="no nokit_key of"):
        kit.generator_defaults("sky130_fd_pr__nfet_01v8", ("nokit_key",))


@pytest.mark.parametrize("value, nearest", [(3.012, 3.01), (3.0126, 3.015), (2.08607, 2.085), (1.0, 1.0)])
def test_nearest_grid_point_on_either_side(value, nearest):
    assert nearest_grid_um(value) == nearest
