import pytest

from dholp.kit import Kit, KitError, tool


def test_unknown_kit_is_named():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


def test_kit_files():
    kit = Kit()
    assert kit.magicrc.name == "ihp-sg13g2.magicrc"
    assert kit.spiceinit.name == ".spiceinit"
    assert kit.corner_library("mos_hv").name == "cornerMOShv.lib"
    assert kit.corner_library("res").is_file()


def test_unknown_corner_library():
    with pytest.raises(KitError, match="bipolar"):
        Kit().corner_library("bipolar")


def test_missing_kit_file(tmp_path):
    (tmp_path / "nokit").mkdir()
    with pytest.raises(KitError, match="nokit.magicrc"):
        Kit("nokit", root=tmp_path).magicrc


def test_missing_tool():
    with pytest.raises(KitError, match="dholp-no-such-tool"):
        tool("dholp-no-such-tool")
