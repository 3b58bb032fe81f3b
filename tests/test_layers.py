import pytest

from blubuffersizer.layout import layers


def test_map_equals_kit_layer_properties():
    kit = layers.read_kit_layers()
    for name, kit_name in layers.KIT_NAMES.items():
        assert kit[kit_name] == layers.LAYERS[name], name


def test_every_layer_has_a_kit_name():
    assert set(layers.LAYERS) == set(layers.KIT_NAMES)


def test_empty_layer_file_fails(tmp_path):
    path = tmp_path / "empty.lyp"
    path.write_text("<layer-properties></layer-properties>")
    with pytest.raises(ValueError):
        layers.read_kit_layers(path)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        layers.kit_layer_file()
