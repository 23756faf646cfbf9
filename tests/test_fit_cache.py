# ============================================================================
# test_fit_cache.py  one oscillator fit for every run of the same deck
# ============================================================================

import pytest

import loop_model


def corner_files(folder, cells, header="* corner tt\n.temp 27\n"):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    lines = []
    for cell, body in cells.items():
        path = folder / f"{cell}.schematic.spice"
        path.write_text(f".subckt {cell} A B\n{body}\n.ends\n")
        lines.append(f".include {path}")
    (folder / "netlist.spice").write_text("\n".join(lines) + "\n")
    return {"dir": folder, "header": folder / "header.spice", "netlist": folder / "netlist.spice"}


def cells(**changed):
    found = {cell: "R1 A B 1k" for cell in loop_model.FIT_CELLS}
    found.update(changed)
    return found


DECK = "* fit\n.include /somewhere/header.spice\nVDD vdd 0 1.2\n"


def test_key_ignores_where_the_files_are(tmp_path):
    first = corner_files(tmp_path / "loop", cells())
    second = corner_files(tmp_path / "model", cells())
    other_deck = DECK.replace("/somewhere", "/elsewhere")
    assert loop_model.fit_key(first, DECK) == loop_model.fit_key(second, other_deck)


def test_key_follows_a_cell_the_corner_and_the_deck(tmp_path):
    base = loop_model.fit_key(corner_files(tmp_path / "a", cells()), DECK)
    patched = corner_files(tmp_path / "b", cells(osc_fbank_unit="R1 A B 2k"))
    hot = corner_files(tmp_path / "c", cells(), header="* corner tt\n.temp 125\n")
    assert loop_model.fit_key(patched, DECK) != base
    assert loop_model.fit_key(hot, DECK) != base
    assert loop_model.fit_key(corner_files(tmp_path / "d", cells()), DECK + "VP p 0 0\n") != base


def test_key_without_a_cell_is_none(tmp_path):
    found = cells()
    del found["ldo"]
    assert loop_model.fit_key(corner_files(tmp_path / "a", found), DECK) is None


def test_second_run_reads_the_first(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_model, "FIT_CACHE", tmp_path / "cache")
    monkeypatch.setattr(loop_model, "fit_deck", lambda *args: DECK)
    runs = []

    def fake_run(run, deck, step, saved):
        runs.append(run["dir"])
        return {"base": 0.015, "coarse": [0.001] * 6, "nodes": {"code0": {"vk": 0.5}}}

    monkeypatch.setattr(loop_model, "fit_run", fake_run)
    first = loop_model.fit_oscillator(corner_files(tmp_path / "loop", cells()))
    second = loop_model.fit_oscillator(corner_files(tmp_path / "model", cells()))
    assert runs == [tmp_path / "loop"]
    assert second == first
    assert "fit read from" in (tmp_path / "model" / "model_fit.cached").read_text()


def test_missing_cell_runs_the_fit(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_model, "FIT_CACHE", tmp_path / "cache")
    monkeypatch.setattr(loop_model, "fit_deck", lambda *args: DECK)
    found = cells()
    del found["div_cml2"]
    monkeypatch.setattr(loop_model, "fit_run", lambda run, deck, step, saved: {"base": 1.0})
    assert loop_model.fit_oscillator(corner_files(tmp_path / "a", found)) == {"base": 1.0}
    assert not (tmp_path / "cache").exists()


def inline_files(folder, cells, header="* corner tt\n.temp 27\n"):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    blocks = [f"* {cell}\n.subckt {cell} A B\n{body}\n.ends\n" for cell, body in cells.items()]
    (folder / "netlist.spice").write_text("* cells of the bench\n" + "".join(blocks))
    return {"dir": folder, "header": folder / "header.spice", "netlist": folder / "netlist.spice"}


def test_inline_cells_give_the_included_key(tmp_path):
    included = loop_model.fit_key(corner_files(tmp_path / "a", cells()), DECK)
    inline = loop_model.fit_key(inline_files(tmp_path / "b", cells()), DECK)
    assert inline is not None
    assert inline == included
    patched = inline_files(tmp_path / "c", cells(osc_core="R1 A B 3k"))
    assert loop_model.fit_key(patched, DECK) != inline


def test_inline_netlist_without_a_cell_is_none(tmp_path):
    found = cells()
    del found["osc_prop"]
    assert loop_model.fit_key(inline_files(tmp_path / "a", found), DECK) is None


def test_reference_frequency_shares_a_fit_the_deck_does_not_read(tmp_path):
    header = "* tt\n.temp 27\n.param fref=250000000.0\n"
    other = "* tt fref=245000000.0\n.temp 27\n.param fref=245000000.0\n"
    first = loop_model.fit_key(inline_files(tmp_path / "a", cells(), header), DECK)
    second = loop_model.fit_key(inline_files(tmp_path / "b", cells(), other), DECK)
    assert first == second
    reading = DECK + "BREF ref 0 V = sin(6.28 * {fref} * time)\n"
    assert (loop_model.fit_key(inline_files(tmp_path / "c", cells(), header), reading)
            != loop_model.fit_key(inline_files(tmp_path / "d", cells(), other), reading))
    hot = "* tt\n.temp 125\n.param fref=250000000.0\n"
    assert loop_model.fit_key(inline_files(tmp_path / "e", cells(), hot), DECK) != first
