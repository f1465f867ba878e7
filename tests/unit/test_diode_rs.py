"""Model layer: the PDK diodes' rs (≈ 1e-12 Ω after area scaling) is set to 0 in the corner libraries,
so the pad leakage read at the source obeys KCL; the stock model (the planted fault) breaks it."""
import re
import subprocess

from nazap import pdk
from nazap.ngspice import SPICEINIT
from tests.conftest import needs_ngspice, needs_pdk

pytestmark = [needs_ngspice, needs_pdk]

DECK = """* KCL at DC: esd_in_1v8 (secondary diodes behind R_S), PAD swept, ff 125 C, VDD 1.62 V
.include {lib}
.include {dut}
.temp 125
.option gmin=1e-15 reltol=1e-4
Vdd vdd 0 1.62
Vpad pad 0 0
X1 pad core vdd 0 esd_in_1v8
.control
save vpad#branch @d.x1.xdup.dsky130_fd_pr__diode_pd2nw_05v5_lvt[id] @d.x1.xddn.dsky130_fd_pr__diode_pw2nd_05v5_nvt[id]
save @d.x1.xd2up.dsky130_fd_pr__diode_pd2nw_05v5_lvt[id] @d.x1.xd2dn.dsky130_fd_pr__diode_pw2nd_05v5_nvt[id]
dc vpad 0 1.8 0.05
let i_jn = @d.x1.xdup.dsky130_fd_pr__diode_pd2nw_05v5_lvt[id] - @d.x1.xddn.dsky130_fd_pr__diode_pw2nd_05v5_nvt[id] + @d.x1.xd2up.dsky130_fd_pr__diode_pd2nw_05v5_lvt[id] - @d.x1.xd2dn.dsky130_fd_pr__diode_pw2nd_05v5_nvt[id]
let i_pad = -vpad#branch
let err = vecmax(abs(i_pad - i_jn))
echo KCL_ERR $&err
.endc
.end
"""


def _kcl_error_A(tmp_path, lib) -> float:
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    deck = tmp_path / "kcl.spice"
    deck.write_text(DECK.format(lib=lib, dut=pdk.ROOT / "design/esd_in_1v8/esd_in_1v8.spice"))
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return float(re.search(r"KCL_ERR\s+(\S+)", out.stdout).group(1))


def test_corrected_library_has_no_diode_rs(tmp_path):
    lib = pdk.corner_lib("ff", tmp_path)
    text = lib.read_text()
    assert pdk.MODEL_FIXES in text.splitlines()[0]
    inc = [ln.split()[1] for ln in text.splitlines() if ln.startswith(".include") and "diodes" in ln]
    assert inc == [str(tmp_path / "models_diodes_rs0.spice")]
    rs = re.findall(r"^\+\s*rs\s*=\s*(\S+)", (tmp_path / "models_diodes_rs0.spice").read_text(), re.M | re.I)
    assert len(rs) >= 15 and set(rs) == {"0"}


def test_leakage_obeys_kcl_only_with_the_correction(tmp_path):
    fixed = pdk.corner_lib("ff", tmp_path / "fixed")
    stock = tmp_path / "stock.lib.spice"  # the planted fault: the same library with the PDK's diode file
    stock.write_text(fixed.read_text().replace(str(tmp_path / "fixed" / "models_diodes_rs0.spice"),
                                               str(pdk.combined_lib().parent / "continuous" / "models_diodes.spice")))
    assert _kcl_error_A(tmp_path, stock) > 1e-6  # µA of current no device carries
    assert _kcl_error_A(tmp_path, fixed) < 1e-12
