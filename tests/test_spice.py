"""Kit set-up for ngspice"""

import pytest

from minrect import spice


def test_spiceinit_loads_every_compiled_model(tmp_path):
    spice.write_spiceinit(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    print(lines)
    assert lines[0] == "set num_threads=1"
    assert any(line.endswith("psp103.osdi") for line in lines)


def test_missing_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.KitError, match="PDK_ROOT is not set"):
        spice.kit_folder()


def test_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.KitError, match="no kit models"):
        spice.write_spiceinit(tmp_path)
