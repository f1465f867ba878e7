"""The model layer's resistor temperature-coefficient correction (nazap.pdk.tc_correct).

ngspice drops the model card's tc1/tc2 of res_xhigh_po's body (a voltage-dependent expression
becomes a behavioural source). The corrected corner library must make an isolated resistor follow
the TC by hand calculation; the PDK's file as it is must not (so the test can fail).
"""
import subprocess

import pytest

from nazap import pdk
from tests.conftest import needs_ngspice, needs_pdk

# hand calculation from the PDK's continuous/models_resistors.spice (resbody card) and
# parameters_res_nom.spice (sw_sky130_fd_pr__res_xhigh_po_rs = 2000 ohm/sq at tt):
# tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3 /K, tc2 = 2.7e-6 /K^2, tnom = 25 degC
TC1, TC2, TNOM = -1.47e-3 - 5e-7 * 2000.0, 2.7e-6, 25.0
TEMPS_C = (-40.0, 27.0, 125.0)


def tc_factor(t_C: float) -> float:
    """Body resistance at t_C relative to tnom (dimensionless)."""
    dt = t_C - TNOM
    return 1 + TC1 * dt + TC2 * dt * dt


def test_text_correction_wraps_only_behavioural_bodies():
    text = (".subckt rx a b\n"
            "rb a b bodym r = {100*(1+0.1*abs(v(a,b)))}\n"
            "rh a b headm r = {50}\n"
            ".model bodym r tc1 = {-2e-3} tc2 = 3e-6 tnom = 25\n"
            ".model headm r tc1 = 1e-3\n"
            ".ends rx\n")
    out, done = pdk.tc_correct(text)
    assert done == ["rx/rb"]
    assert "(100*(1+0.1*abs(v(a,b))))*(1+(-2e-3)*(temper-(25))+(3e-6)*(temper-(25))*(temper-(25)))" in out
    assert "rh a b headm r = {50}\n" in out  # a constant body keeps its TC in ngspice: untouched


@needs_pdk
def test_pdk_file_corrected_bodies():
    """Only res_xhigh_po's body is behavioural; res_high_po and res_generic_po keep ngspice's TC."""
    _, done = pdk.tc_correct((pdk.combined_lib().parent / "continuous" / pdk.RESISTOR_FILE).read_text())
    assert done == ["sky130_fd_pr__res_xhigh_po/rbody"]


def _resistance_ohm(lib, device: str, t_C: float, tmp_path) -> float:
    """DC resistance (ohm) of one isolated resistor at t_C from a 10 mV bias."""
    d = tmp_path / f"{device}_{lib.stem}_{t_C:g}"
    d.mkdir()
    (d / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    pins = "a 0" if device.endswith("generic_po") else "a 0 0"
    size = "w=1 l=50" if device.endswith("generic_po") else "l=50"
    (d / "r.spice").write_text(f"* isolated resistor\n.include {lib}\n.temp {t_C}\nV1 a 0 0.01\n"
                               f"X1 {pins} {device} {size}\n.control\nop\nlet r_ohm = -0.01/i(v1)\n"
                               "echo NAZAP r_ohm $&r_ohm\n.endc\n.end\n")
    log = subprocess.run(["ngspice", "-b", "r.spice"], cwd=d, capture_output=True, text=True, timeout=120).stdout
    return float(next(ln.split()[2] for ln in log.splitlines() if ln.startswith("NAZAP r_ohm")))


@needs_pdk
@needs_ngspice
@pytest.mark.parametrize("correct", [True, False])
def test_xhigh_po_follows_tc(tmp_path, correct):
    lib = pdk.corner_lib("tt", out_dir=tmp_path, correct_tc=correct)
    r = {t: _resistance_ohm(lib, "sky130_fd_pr__res_xhigh_po_0p35", t, tmp_path) for t in TEMPS_C}
    errors = [abs(r[t] / r[27.0] / (tc_factor(t) / tc_factor(27.0)) - 1) for t in TEMPS_C]
    if correct:
        assert max(errors) < 0.01, (r, errors)
    else:  # the PDK file as ngspice reads it: flat over temperature, 15-25 % off the TC
        assert max(errors) > 0.1, (r, errors)


@needs_pdk
@needs_ngspice
@pytest.mark.parametrize("device,tc1,tc2,tnom", [
    ("sky130_fd_pr__res_high_po_0p35", 0.514e-3, 0.122e-5, 30.0),   # rbody_model card
    ("sky130_fd_pr__res_generic_po", 8.916e-4, 8.443e-7, 27.0),     # tc1rsgpu/tc2rsgpu, ngspice tnom
])
def test_other_poly_resistors_keep_their_tc(tmp_path, device, tc1, tc2, tnom):
    lib = pdk.corner_lib("tt", out_dir=tmp_path)
    f = lambda t: 1 + tc1 * (t - tnom) + tc2 * (t - tnom) ** 2  # noqa: E731
    r = {t: _resistance_ohm(lib, device, t, tmp_path) for t in TEMPS_C}
    for t in TEMPS_C:
        assert r[t] / r[27.0] == pytest.approx(f(t) / f(27.0), rel=0.01), (t, r)
