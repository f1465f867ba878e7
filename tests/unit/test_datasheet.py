import math

import pytest

from nazap.blocks import load_block
from nazap.check import RowResult
from nazap.datasheet import figures, verify
from nazap.datasheet.render import _worst_delta, write_datasheet
from nazap.spec import Row
from tests.conftest import CASES, needs_ngspice, needs_pdk


def _si_value(cell: str, unit: str) -> float:
    """'159.2 kHz' with unit 'Hz' -> 159200.0: the number and SI prefix nazap.spec.fmt writes, read back by the
    committed-datasheet check (nazap.datasheet.verify); a cell in another unit fails the test."""
    value = verify.parse_figure(cell, unit)
    assert value is not None, (cell, unit)
    return value


def _results_table(text: str) -> dict[str, dict[str, str]]:
    """The datasheet's 'Specification and results' table, parsed: row id -> {column header: cell}."""
    return {r["row"]: r for r in verify.results_table(text)[1]}


# The RC case (tests/cases/rc_lowpass: R = 10 kΩ, C = 100 pF): tau = R·C = 1 µs, f_-3dB = 1/(2π R C)
RC_FIGURES = {"tau": (1e-6, "s"), "f3db": (1 / (2 * math.pi * 10e3 * 100e-12), "Hz")}  # 159.155 kHz


def _assert_rc_figures(text: str) -> None:
    """Each RC row's measured min, typ and max (one corner: all three) within 0.2 % of R·C's figure (the table
    writes four significant digits), and its verdict pass."""
    table = _results_table(text)
    for row, (known, unit) in RC_FIGURES.items():
        r = table[row]
        for col in ("min", "typ", "max"):
            assert _si_value(r[col], unit) == pytest.approx(known, rel=2e-3), (row, col, r[col])
        assert r["result"] == "**pass**", (row, r["result"])


@needs_ngspice
@needs_pdk
def test_datasheet_of_rc_case(tmp_path):
    spec = load_block(str(CASES / "rc_lowpass" / "rc_lowpass.yaml"))
    md = write_datasheet(spec, corners="typical", quiet=True, out_dir=tmp_path)
    text = md.read_text()
    assert set(_results_table(text)) == {"tau", "f3db"}
    _assert_rc_figures(text)
    # what the generator writes is what the committed datasheets' figure check reads back (issue 50)
    cols, table = verify.results_table(text)
    by_id = {r["row"]: r for r in table}
    assert [p for r in spec.rows for p in figures.row_problems(r, by_id[r.id], cols)] == []
    assert figures.monte_carlo_problems(spec, text, by_id) == []
    # the check can fail: the same table with the f3db figure 73 % low (the brief's "159.2 kHz" still in its
    # brief column), with tau 0.5 % long, or with a verdict other than pass, is refused
    f3db_hz = _si_value(_results_table(text)["f3db"]["typ"], "Hz")
    low = _with_cell(text, "f3db", "typ", f"{f3db_hz * 0.27 / 1e3:.4g} kHz")
    assert "| 159.2 kHz |" in low and _results_table(low)["f3db"]["typ"] != _results_table(text)["f3db"]["typ"]
    with pytest.raises(AssertionError):
        _assert_rc_figures(low)
    tau_s = _si_value(_results_table(text)["tau"]["max"], "s")
    with pytest.raises(AssertionError):
        _assert_rc_figures(_with_cell(text, "tau", "max", f"{tau_s * 1.005e9:.4g} ns"))
    with pytest.raises(AssertionError):
        _assert_rc_figures(_with_cell(text, "tau", "result", "**FAIL**"))


def _with_cell(text: str, row: str, col: str, cell: str) -> str:
    """The datasheet with one cell of the results table replaced (a tampered copy)."""
    table = _results_table(text)
    cols = list(table[row])
    old = "| " + " | ".join(table[row].values()) + " |"
    new = "| " + " | ".join(cell if c == col else table[row][c] for c in cols) + " |"
    assert text.count(old) == 1, old
    return text.replace(old, new)


def _row(**limits):
    return Row(id="r", parameter="p", unit="V", bench="b", measure="m", source="s", brief="b", **limits)


def test_worst_delta_takes_the_side_of_the_limit():
    sch = {"tt_27C_nom": 3.3, "ff_125C_high": 3.6, "ss_m40C_low": 3.0}
    ext = {"tt_27C_nom": 4.8, "ff_125C_high": 4.9, "ss_m40C_low": 4.7}
    upper = _row(max=6.0)
    assert _worst_delta(RowResult(upper, dict(sch)), RowResult(upper, dict(ext))) == "1.3 V"
    lower = _row(min=-6.0)
    assert _worst_delta(RowResult(lower, dict(sch)), RowResult(lower, dict(ext))) == "1.7 V"
    reported = _row()
    assert _worst_delta(RowResult(reported, dict(sch)), RowResult(reported, dict(ext))) == "1.5 V"
    assert _worst_delta(RowResult(upper, dict(sch)), None) == "—"


# --- issue 12, defect 7: a datasheet over fewer corners never replaces the committed one
@needs_ngspice
@needs_pdk
def test_partial_datasheet_goes_under_build_and_says_what_it_lacks():
    from nazap import pdk
    spec = load_block(str(CASES / "mc_nfet" / "mc_nfet.yaml"))
    committed = pdk.ROOT / "datasheets" / "mc_nfet.md"
    existed = committed.exists()
    try:
        md = write_datasheet(spec, corners="typical", quiet=True, mc_runs=5)
        assert not committed.exists() or existed
    finally:
        if committed.exists() and not existed:
            committed.unlink()
    assert md.resolve().is_relative_to(pdk.BUILD.resolve())
    text = md.read_text()
    assert "(1 corner)" in text and "1 corners" not in text
    assert "## Not in this datasheet" in text
    assert "Monte Carlo at ff_125C_high not run" in text
    assert "see notes" not in text


@needs_ngspice
@needs_pdk
def test_html_datasheet_renders_markdown_and_links_images_relatively(tmp_path):
    import re
    import shutil
    from nazap.datasheet.render import write_html
    spec = load_block(str(CASES / "mc_nfet" / "mc_nfet.yaml"))
    md = write_datasheet(spec, corners="tt_27C_nom,ff_125C_high", quiet=True, mc_runs=5, out_dir=tmp_path / "md")
    html = write_html(md.read_text(), md.parent, tmp_path / "html", spec.block).read_text()
    assert "<table>" in html and "<strong>pass</strong>" in html and "**" not in html
    assert "<code>nazap datasheet mc_nfet</code>" in html and "<em>" in html
    srcs = re.findall(r'<img[^>]*src="([^"]+)"', html)
    assert srcs and all(not s.startswith("/") for s in srcs)
    moved = tmp_path / "moved"
    shutil.move(str(tmp_path / "html"), str(moved))
    assert all((moved / s).is_file() for s in srcs)


def test_histogram_is_linear_around_the_data_with_the_far_limit_marked():
    import numpy as np
    from nazap.datasheet.plots import histogram_figure
    rng = np.random.default_rng(3)
    tt = list(rng.normal(660e-12, 5e-12, 40))
    ff = list(rng.normal(120e-9, 3e-9, 40))
    fig = histogram_figure({"tt_27C_nom": tt, "ff_125C_high": ff}, None, 1e-6, "A", "t", quantity="i_leak_A")
    ax_tt, ax_ff = fig.axes
    for ax, v, unit, k in ((ax_tt, tt, "pA", 1e12), (ax_ff, ff, "nA", 1e9)):
        assert ax.get_xscale() == "linear"
        lo, hi = ax.get_xlim()
        assert lo <= min(v) * k and hi >= max(v) * k and hi - lo < 3 * (max(v) - min(v)) * k
        assert ax.get_xlabel() == f"i_leak_A ({unit})" and ax.get_ylabel() == "runs"
        assert any("max limit 1 µA →" in t.get_text() for t in ax.texts)
    fig2 = histogram_figure({"tt_27C_nom": [0.70, 0.71, 0.72]}, None, 0.74, "V", "t")
    assert any("max limit 740 mV" in t.get_label() for t in fig2.axes[0].lines)


def test_waveform_names_find_let_currents_in_the_raw_file():
    """A bench's `let i_sup = ...; write out.raw i_sup` lands in the raw file as `i(i_sup)`: the plot must find it
    (the clamp datasheet's current panels were empty)."""
    import numpy as np

    from nazap.datasheet.plots import _vector
    data = {"time": np.arange(3.0), "v(vdd)": np.ones(3), "i(i_sup)": np.full(3, 2.0)}
    assert _vector(data, "i_sup") is data["i(i_sup)"]
    assert _vector(data, "v(vdd)") is data["v(vdd)"]
    assert _vector(data, "i_clamp") is None
