import math

import numpy as np

from nazap.ngspice import parse_results, read_raw


def test_parse_scalars_and_mc():
    log = ("junk\nNAZAP t_on_s 4.1e-09\nNAZAP bad t_on_s\nNAZAP_MC 1 i 2e-9\n"
           "NAZAP_MC 0 i 1e-9Warning: x1.xd2dn:ndiode: IKR too small - model effect disabled!\n")
    s, mc = parse_results(log)
    assert s["t_on_s"] == 4.1e-9
    assert math.isnan(s["bad"])
    assert mc["i"] == [1e-9, 2e-9]


def test_read_binary_raw(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    v = np.sin(t * 1e6)
    header = ("Title: x\nDate: now\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              "No. Points: 11\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n")
    p = tmp_path / "x.raw"
    p.write_bytes(header.encode() + np.column_stack([t, v]).astype("<f8").tobytes())
    d = read_raw(p)
    assert np.allclose(d["time"], t) and np.allclose(d["v(out)"], v)
