"""Kept runs found again by what they simulate, wherever the project lies (nazap.runner's key through
nazap.runner.portable; tests/independent/harness.run_key, keep and seed_cache).

A bench-break copy of the project starts from the checkout's kept runs: a run the patch does not change is found
there, a run it changes (its deck text or an included file's bytes) misses and runs afresh in the copy.
"""
from pathlib import Path

from nazap import pdk, runner
from nazap.bench import Deck
from tests.conftest import needs_ngspice, needs_pdk
from tests.independent import harness

DECK = "flash_adc3_bandwidth.spice"  # the cheapest of the independent decks (one AC sweep and one short step)


def _project(root: Path, netlist: str) -> Path:
    """A stand-in project at `root` with one netlist; returns the netlist's path."""
    (root / "design").mkdir(parents=True)
    path = root / "design" / "dut.spice"
    path.write_text(netlist)
    return path


def _at(monkeypatch, root: Path) -> None:
    monkeypatch.setattr(pdk, "ROOT", root)
    monkeypatch.setattr(pdk, "BUILD", root / "build")


def test_an_independent_run_key_holds_what_is_simulated_not_where(tmp_path, monkeypatch):
    a = _project(tmp_path / "a", ".subckt dut p n\nR1 p n 1k\n.ends\n")
    b = _project(tmp_path / "b", ".subckt dut p n\nR1 p n 1k\n.ends\n")

    def key(root: Path, netlist: Path, deck: str = DECK, extra: str = "") -> str:
        _at(monkeypatch, root)
        return harness.run_key(deck, f".include {netlist}\n.temp 27\n.param vdd=1.8\n{extra}")

    assert key(tmp_path / "a", a) == key(tmp_path / "b", b)  # the same run in another folder
    assert key(tmp_path / "a", a) != key(tmp_path / "a", a, extra=".csparam nruns = 5\n")  # the corner text
    assert key(tmp_path / "a", a) != key(tmp_path / "a", a, deck="flash_adc3_kick.spice")  # the deck
    b.write_text(".subckt dut p n\nR1 p n 2k\n.ends\n")
    assert key(tmp_path / "a", a) != key(tmp_path / "b", b)  # an included file's bytes


def test_a_kit_run_key_holds_the_deck_not_where_the_project_lies(tmp_path, monkeypatch):
    keys = {}
    for name, value, model in (("a", "1k", "1"), ("b", "1k", "1"), ("c", "2k", "1"), ("d", "1k", "2")):
        root = tmp_path / name
        netlist = _project(root, f".subckt dut p n\nR1 p n {value}\n.ends\n")
        lib = root / "build" / "models" / "tt.lib.spice"
        lib.parent.mkdir(parents=True)
        (lib.parent / "fet.spice").write_text(f".param corr={model}\n")  # a model-layer file the library includes
        lib.write_text(f"* models\n.include {lib.parent / 'fet.spice'}\n")
        _at(monkeypatch, root)
        deck = Deck(f".include {lib}\n.include {netlist}\nX1 a 0 dut\n.end\n", {"dut": str(netlist),
                                                                                   "model_lib": str(lib)})
        keys[name] = runner._key(deck)
    assert keys["a"] == keys["b"]  # the same run in another folder
    assert keys["a"] != keys["c"]  # the netlist
    assert keys["a"] != keys["d"]  # a file the corner library includes


@needs_ngspice
@needs_pdk
def test_a_kept_run_is_found_in_a_seeded_copy_and_a_changed_one_runs(tmp_path, monkeypatch):
    checkout, copy = tmp_path / "checkout_build", tmp_path / "copy_build"
    monkeypatch.setattr(pdk, "BUILD", checkout)
    first = harness.run_deck(DECK, "flash_adc3", "tt_27C_nom")
    assert first.folder.parent.name == "flash_adc3_schematic"  # ran in its own folder
    again = harness.run_deck(DECK, "flash_adc3", "tt_27C_nom")
    assert again.folder.parent.name == harness.CACHE and again.figures == first.figures
    assert sorted(p.name for p in again.folder.iterdir()) == sorted([*(p.name for p in first.folder.iterdir()),
                                                                      harness.RUN_JSON])

    assert harness.seed_cache(checkout, copy) >= 1
    monkeypatch.setattr(pdk, "BUILD", copy)
    found = harness.run_deck(DECK, "flash_adc3", "tt_27C_nom")
    assert found.folder.parent == copy / "independent" / harness.CACHE and found.figures == first.figures
    assert not (copy / "independent" / "flash_adc3_schematic").exists()  # nothing ran
    changed = harness.run_deck(DECK, "flash_adc3", "tt_27C_nom", extra="* another corner text\n")
    assert changed.folder.parent == copy / "independent" / "flash_adc3_schematic"  # ran afresh
