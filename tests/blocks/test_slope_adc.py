"""slope_adc: planted faults make their rows fail (and the design passes the same rows); the diode rs
correction of the source-resistance benches restores Kirchhoff's law behind a large R_S."""
import re
from pathlib import Path

import pytest

from faults.netlist import _edit, _sub_param, cap_scale, remove
from nazap import ngspice, pdk
from nazap.blocks import load_block
from nazap.cli import main
from tests.conftest import needs_ngspice, needs_pdk

pytestmark = [needs_ngspice, needs_pdk]

DESIGN = load_block("slope_adc").design


def _check(capsys, rows, design=None, corners="typical"):
    args = ["check", "slope_adc", "--corners", corners, "-q", "--rows", ",".join(rows)]
    if design:
        args += ["--design", str(design)]
    code = main(args)
    return code, capsys.readouterr().out


def _verdict(out, row):
    line = next(ln for ln in out.splitlines() if ln.startswith(row + " "))
    return line.split()[-1]


def _add_line(src, dst, after, line):
    """Copy of the netlist with one device line added after instance `after`."""
    return _edit(src, dst, after, lambda ln: ln + "\n" + line)


# fault -> rows that must fail (each run at the typical corner, a few seconds)
FAULTS = {
    "ramp_cap_x3": (lambda d: cap_scale(DESIGN, d, 3.0, inst="XCR1"), ["gain_error", "conversion_time"]),
    "reset_switch_removed": (lambda d: remove(DESIGN, d, "XSW"), ["code_errors"]),
    "input_pair_mismatch": (lambda d: _edit(DESIGN, d, "XM1", lambda ln: _sub_param(ln, "w", lambda v: "1")),
                            ["offset"]),
    "tail_x3": (lambda d: _edit(DESIGN, d, "XMT", lambda ln: _sub_param(ln, "w", lambda v: "60")),
                ["supply_current"]),
    # ~10 MΩ from the ramp to ground (a leaking capacitor or reset switch): the ramp bends
    "ramp_leak": (lambda d: _add_line(DESIGN, d, "XCR2", "XLEAK ramp VSS sky130_fd_pr__res_xhigh_po_0p35 l=1360"),
                  ["inl"]),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_planted_fault_fails_its_rows(tmp_path, capsys, fault):
    make, rows = FAULTS[fault]
    faulty = make(tmp_path / f"{fault}.spice")
    code, out = _check(capsys, rows, faulty)
    assert code == 1, out
    for row in rows:
        assert _verdict(out, row) == "FAIL", out


def test_design_passes_the_faulted_rows(capsys):
    rows = sorted({r for _, rs in FAULTS.values() for r in rs})
    code, out = _check(capsys, rows)
    assert code == 0, out


def test_leaky_input_fails_source_resistance(tmp_path, capsys):
    """~10 MΩ from VIN to ground (≈ 50 nA at mid-scale) behind the protection: R_S ≥ 100 kΩ is lost."""
    faulty = _add_line(DESIGN, tmp_path / "leaky_vin.spice", "XM1",
                       "XLEAK VIN VSS sky130_fd_pr__res_xhigh_po_0p35 l=1360")
    code, out = _check(capsys, ["r_src_max_protected", "err_100k_protected"], faulty, corners="ff_125C_high")
    assert code == 1, out
    assert _verdict(out, "r_src_max_protected") == "FAIL", out


def _pad_current(tmp_path: Path, name: str, body: str) -> float:
    deck = tmp_path / name / "deck.spice"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(body)
    done = ngspice.run_deck(deck, timeout_s=120)
    m = re.search(r"^i\(vs\)\s*=\s*(\S+)", done.log.read_text(), re.M)
    assert m, done.tail(20)
    return -float(m.group(1))


def test_diode_rs_correction_restores_kcl(tmp_path):
    """esd_in_1v8 behind 1 MΩ at 125 °C: with the benches' altermod rs = 600 the source current equals
    the one with rs = 0 (diodes renamed, no internal node) within 1 %; the PDK's own rs is far off."""
    diodes = ("sky130_fd_pr__diode_pd2nw_05v5_lvt", "sky130_fd_pr__diode_pw2nd_05v5_nvt")
    models = (pdk.pdk_dir() / "libs.tech/combined/continuous/models_diodes.spice").read_text()
    rs0 = []
    for name in diodes:
        sub = re.search(rf"\.subckt\s+{name}\b.*?\.ends\s+{name}", models, re.S).group(0)
        rs0.append(re.sub(r"\+\s*rs\s*=\s*\{[^}]*\}", "+ rs = 0", sub).replace(name, "rs0_" + name[-12:]))
    esd = load_block("esd_in_1v8").design.read_text()
    esd_rs0 = esd.replace("esd_in_1v8", "esd_rs0")
    for name in diodes:
        esd_rs0 = esd_rs0.replace(name, "rs0_" + name[-12:])
    head = f".include {pdk.corner_lib('tt')}\n.temp 125\n.option gmin=1e-15\nVdd vdd 0 1.98\nVs src 0 0.5\nR1 src pad 1e6\n"
    fix = "".join(f"altermod xp.{d}:diodeint rs=600\n" for d in ("xdup", "xddn", "xd2up", "xd2dn"))
    i_truth = _pad_current(tmp_path, "rs0", head + "\n".join(rs0) + "\n" + esd_rs0 +
                           "\nXP pad core vdd 0 esd_rs0\n.control\nop\nprint i(vs)\n.endc\n.end\n")
    i_fixed = _pad_current(tmp_path, "fixed", head + f".include {load_block('esd_in_1v8').design}\n"
                           "XP pad core vdd 0 esd_in_1v8\n.control\n" + fix + "op\nprint i(vs)\n.endc\n.end\n")
    i_raw = _pad_current(tmp_path, "raw", head + f".include {load_block('esd_in_1v8').design}\n"
                         "XP pad core vdd 0 esd_in_1v8\n.control\nop\nprint i(vs)\n.endc\n.end\n")
    assert abs(i_fixed - i_truth) <= 0.01 * abs(i_truth), (i_fixed, i_truth)
    assert abs(i_raw - i_truth) > 10 * abs(i_truth), (i_raw, i_truth)
