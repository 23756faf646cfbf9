# ============================================================================
# test_corner.py  corner files and signoff's environment
# ============================================================================

import pytest

import corner


def test_slow_header_and_override(tmp_path):
    run = corner.write_files("slow", tmp_path / "slow", corner={"vdd": 1.20, "res": "res_bcs"})
    header = run["header"].read_text()
    assert "mos_ss" in header and "res_bcs" in header and "cap_wcs" in header
    assert ".temp 125" in header
    assert run["vdd"] == pytest.approx(1.20)
    assert run["fref"] == pytest.approx(255e6)


def test_netlist_lists_the_cells(tmp_path):
    cells = [tmp_path / "one.spice", tmp_path / "two.spice"]
    run = corner.write_files("fast", tmp_path / "fast", cells=cells)
    assert run["netlist"].read_text().splitlines() == [f".include {cell}" for cell in cells]


def test_environment_read(tmp_path):
    environ = {"SIGNOFF_VDD": "1.26", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "fast"}
    run = corner.from_environment(["vdd", "dir", "corner"], environ)
    assert run == {"vdd": 1.26, "dir": tmp_path.resolve(), "corner": "fast"}


def test_environment_missing_fails():
    with pytest.raises(corner.CornerError, match="SIGNOFF_FREF"):
        corner.from_environment(["vdd", "fref"], {"SIGNOFF_VDD": "1.2"})


def test_environment_garbled_fails():
    with pytest.raises(corner.CornerError, match="not a number"):
        corner.from_environment(["vdd"], {"SIGNOFF_VDD": "1.2 V"})


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(KeyError):
        corner.write_files("typical", tmp_path)
