import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import kit  # noqa: E402


def test_missing_kit_root_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        kit.header()


def test_kit_root_without_the_kit_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SystemExit, match="no SKY130 models"):
        kit.header()


def test_header_names_the_corner_files(monkeypatch, tmp_path):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = kit.header(process="ss", temp=-40, rescap="high", vdd=1.62)
    assert f".include {combined}/corners/ss.spice" in text
    assert "res_high__cap_high.spice" in text
    assert ".temp -40" in text and ".param vdd=1.62" in text
    assert "method=gear" in text
