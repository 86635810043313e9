import pytest

from checkercell import kits
from checkercell.config import TRIMDAC8, ConfigError, DacConfig


@pytest.mark.parametrize("kit", kits.KITS)
def test_trimdac8_inputs(kit):
    config = DacConfig(kit=kit, **TRIMDAC8)
    assert config.unary_cells == 31
    assert config.unary_weight == 8
    assert config.binary_weights == (1, 2, 4)
    assert config.full_scale_lsb == 255


def test_unknown_kit():
    with pytest.raises(ConfigError, match="'nokit' is not on this machine"):
        DacConfig(kit="nokit")


@pytest.mark.parametrize("unary, binary", [(5, 2), (6, 3), (4, 3)])
def test_split_must_add_up(unary, binary):
    with pytest.raises(ConfigError, match=f"split {unary}:{binary} does not add up to 8 bits"):
        DacConfig(kit="sky130", bits=8, unary_bits=unary, binary_bits=binary)


@pytest.mark.parametrize("current", [0.0, -10e-9])
def test_unit_current_must_be_positive(current):
    with pytest.raises(ConfigError, match="unit current must be above zero"):
        DacConfig(kit="sg13g2", unit_current=current)


def test_unknown_sequence():
    with pytest.raises(ConfigError, match="unknown sequence 'spiral'"):
        DacConfig(kit="sky130", sequence="spiral")


def test_kit_not_installed(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kits.KitError, match="not installed"):
        kits.load("sky130")
    with pytest.raises(ConfigError, match="installed kits: none"):
        DacConfig(kit="sky130")


@pytest.mark.parametrize("kit_name", kits.KITS)
def test_missing_model_library(monkeypatch, tmp_path, kit_name):
    kit = kits.load(kit_name)
    (tmp_path / kit.PDK_DIR).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kits.KitError, match="model library of .* not found"):
        kits.model_library(kit)


@pytest.mark.parametrize("kit_name", kits.KITS)
def test_model_library_found(kit_name):
    assert kits.model_library(kits.load(kit_name)).is_file()
