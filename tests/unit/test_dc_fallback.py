"""A DC figure taken from ngspice's transient-op fallback is an error, not a figure (nazap.runner.dc_fallback)."""
from pathlib import Path

from nazap.blocks import load_block
from nazap.corners import by_name
from nazap.runner import Job, dc_fallback, run_jobs
from tests.conftest import needs_ngspice, needs_pdk

CASE = Path(__file__).parents[1] / "cases" / "netlists" / "clamp_floating_nk.spice"
FALLBACK_LOG = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"


def test_fallback_in_a_dc_deck_is_flagged():
    assert dc_fallback("Vdd vdd 0 1.8\n.control\nop\n.endc\n", FALLBACK_LOG)


def test_fallback_before_a_transient_is_not_flagged():
    # a transient bench settles from whatever operating point it starts at
    assert not dc_fallback("Vdd vdd 0 1.8\n.control\ntran 1n 1u\n.endc\n", FALLBACK_LOG)
    assert not dc_fallback(".tran 1n 1u\n.end\n", FALLBACK_LOG)


def test_converged_dc_deck_is_not_flagged():
    assert not dc_fallback("Vdd vdd 0 1.8\n.control\nop\n.endc\n", "Doing analysis at TEMP = 27\n")


@needs_ngspice
@needs_pdk
def test_leakage_of_a_floating_node_is_an_error_not_a_figure():
    """The case's leakage at sf/-40 C came from the fallback (103.6 uA, KCL broken): the run must fail and say
    why; the signed-off design (nk grounded by the timer's nfet) gives a figure at the same corner."""
    spec = load_block("esd_clamp_1v8")
    job = Job("clamp_leakage", by_name("sf_m40C_nom"))
    bad = run_jobs(spec, "schematic", [job], use_cache=False, quiet=True, tag="@floating_nk", dut=CASE).get(job)
    assert not bad.ok
    assert "transient-op fallback" in bad.error
    good = run_jobs(spec, "schematic", [job], use_cache=False, quiet=True, tag="@dcfallback_ok").get(job)
    assert good.ok, good.error
    assert 0 < good.scalars["i_leak_A"] < 1e-6
