"""The model layer's per-finger FET body resistance (nazap.pdk.body_r_per_finger).

SKY130's FET cards fix the BSIM4 body network (rbodymod = 1) at 50 Ω per instance, not per finger:
a W = 2000 µm, nf = 200 FET then carries one finger's network for its whole width. Under impact
ionisation that lifts its body and inflates its current. With the correction the one-instance FET
must match 200 one-finger instances (what the extracted view simulates); without it, it must not.
"""
import subprocess

import pytest

from nazap import pdk
from nazap.errors import NazapError
from tests.conftest import needs_ngspice, needs_pdk


def test_text_correction_divides_body_network_by_fingers():
    text = (".subckt nf d g s b\n.param nf = 1\n"
            "Mnf d g s b nm l = {l} w = {w} nf = {nf}\n+ delvto = 0\n.ends\n"
            ".model nm.1 nmos rbodymod = 1 rbdb = 50 rbsb = 50 rbpb = 50 rbps = 50 rbpd = 50\n")
    out, n = pdk.body_r_per_finger(text)
    assert n == 1
    assert ("Mnf d g s b nm l = {l} w = {w} nf = {nf} rbdb = {50/nf} rbsb = {50/nf} rbpb = {50/nf} "
            "rbps = {50/nf} rbpd = {50/nf}\n+ delvto = 0") in out


def test_text_correction_refuses_mixed_values():
    with pytest.raises(NazapError):
        pdk.body_r_per_finger("Mx d g s b nm nf = {nf}\n.model nm.1 nmos rbdb = 50 rbsb = 20\n")


@needs_pdk
def test_pdk_fet_file_corrected():
    """Every 1.8 V FET subckt the kit uses gets the per-finger network."""
    out, n = pdk.body_r_per_finger((pdk.combined_lib().parent / "continuous" / pdk.FET_FILE).read_text())
    assert n >= 10
    for dev in ("nfet_01v8 ", "nfet_01v8_lvt ", "pfet_01v8 ", "pfet_01v8_hvt "):
        line = next(ln for ln in out.splitlines() if ln.startswith(f"Msky130_fd_pr__{dev}"))
        assert "rbpb = {50/nf}" in line, line


def _drain_current_A(lib, dut: str, tmp_path, tag: str) -> float:
    """Drain current (A) of an nfet_01v8 at V_GS = 3 V, V_DS = 3.3 V, 27 °C (impact ionisation on)."""
    d = tmp_path / tag
    d.mkdir()
    (d / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (d / "m.spice").write_text(f"* clamp FET at stress\n.include {lib}\n.temp 27\nVd d 0 3.3\nVg g 0 3.0\n{dut}\n"
                               ".control\nop\nlet i_d_A = -i(vd)\necho NAZAP i_d_A $&i_d_A\n.endc\n.end\n")
    log = subprocess.run(["ngspice", "-b", "m.spice"], cwd=d, capture_output=True, text=True, timeout=120).stdout
    return float(next(ln.split()[2] for ln in log.splitlines() if ln.startswith("NAZAP i_d_A")))


ONE = "X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2000 l=0.18 nf=200 ad=290 as=290 pd=1058 ps=1058"
FINGERS = "X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 m=200 ad=1.45 as=1.45 pd=5.29 ps=5.29"


@needs_pdk
@needs_ngspice
def test_multi_finger_fet_matches_its_fingers(tmp_path):
    fixed = pdk.corner_lib("tt", out_dir=tmp_path / "lib_fixed")
    raw = pdk.corner_lib("tt", out_dir=tmp_path / "lib_raw", correct_tc=False)
    i_one, i_fingers = (_drain_current_A(fixed, x, tmp_path, t) for x, t in ((ONE, "one"), (FINGERS, "fingers")))
    assert i_one == pytest.approx(i_fingers, rel=2e-3)
    # the PDK's cards as they are: the 200-finger FET shares one 50-ohm body network and draws more
    i_raw = _drain_current_A(raw, ONE, tmp_path, "raw")
    print(f"one instance {i_one:.4f} A, 200 fingers {i_fingers:.4f} A, uncorrected {i_raw:.4f} A")
    assert i_raw > 1.02 * i_fingers
