"""docs/benchmarks.md is generated: every figure `make bench` writes comes from a measurement, none from a literal
in the code (issue 33). Each section is rendered from two sets of made-up measurements; a number that appears in
both renderings and is not a section number, a target or a method constant named in the code was written by
hand."""
import re

import pytest

from nazap import benchmark, benchmark_all, benchmark_cace, benchmark_views
from nazap.benchmark_views import BenchTimes

# a number standing alone (not part of a name such as esd_clamp_1v8 or tt_27C_nom)
_NUMBER = re.compile(r"(?<![\w.\-])\d[\d,]*(?:\.\d+)?(?:e[-+]?\d+)?(?![\w])")


def numbers(lines: list[str]) -> set[str]:
    return set(_NUMBER.findall("\n".join(lines)))


def hand_written(a: list[str], b: list[str], allowed: set[str]) -> set[str]:
    """Numbers printed alike from two different measurements, less the allowed ones."""
    return (numbers(a) & numbers(b)) - allowed


def _rows(k: int) -> list[BenchTimes]:
    """Two benches of a made-up measurement; k picks one of two sets with no figure in common."""
    v = [(1.23, 45.6, 78.9, 5, 3.21449, 3.21458, 17, 233, ["XMa", 222], 1777, 1055, 2e-12),
         (2.71, 52.9, 93.7, 12, 4.40123, 4.41987, 13, 251, ["XMb", 244], 1893, 1171, 4e-12)][k]
    sch, ext, ref, runs, x_ext, x_ref, mos_sch, mos_ext, largest, n_full, n_red, tau = v
    facts = dict(mos_sch=mos_sch, mos_ext=mos_ext, largest=largest, nodes_full=n_full, nodes_reduced=n_red,
                 tau_max_s=tau)
    a = BenchTimes("esd_clamp_1v8", "clamp_tlp", cpu_s={"sch": sch, "ext": ext, "ref": ref}, runs=runs,
                   figures={"sch": {}, "ext": {"tt_27C_nom": {"v_clamp_V": x_ext}},
                            "ref": {"tt_27C_nom": {"v_clamp_V": x_ref}}}, netlist=facts)
    b = BenchTimes("esd_in_1v8", "pad_cap", cpu_s=[{"sch": 3.81, "ext": 7.77, "ref": 22.9},
                                                   {"sch": 6.47, "ext": 16.2, "ref": 71.3}][k],
                   runs=runs + 2, figures={"sch": {}, "ext": {"hh_27C_nom": {"c_pad_F": x_ext * 0.1}},
                                           "ref": {"hh_27C_nom": {"c_pad_F": x_ref * 0.1003}}})
    return [a, b]


def _views(k: int) -> list[str]:
    rows = _rows(k)
    return benchmark_views.markdown(rows, "extreme") + benchmark_views.targets(rows)


def test_section_6_prints_only_measured_figures():
    a, b = _views(0), _views(1)
    allowed = {"6", "0", f"{benchmark_views.FLOOR_OF_LIMIT:g}", f"{benchmark_views.FLOOR_OF_UNIT:g}",
               f"{benchmark_views.RATIO_TARGET:g}", f"{benchmark_views.DELTA_TARGET * 100:g}"}
    assert not hand_written(a, b, allowed), "\n".join(a)
    text = "\n".join(a)
    # the netlists and the extraction's split of the clamp FET are the measurement's, and the analysis of the
    # unmet target appears only while it is not met
    assert "17 MOSFET instances on the schematic, 233 after extraction" in text
    assert "R+C network of 1777 nodes, 1055 after reduction" in text
    assert "XMa is 222 BSIM4 instances" in text
    assert "Not met" in text and "51.5" not in text and "1,871" not in text


def test_section_6_without_netlists_or_unmet_target_says_nothing_of_them():
    rows = _rows(0)
    for r in rows:
        r.netlist = {}
        r.cpu_s["ext"] = r.cpu_s["sch"] * 2
    text = "\n".join(benchmark_views.markdown(rows, "extreme"))
    assert "Netlists" not in text and "Not met" not in text


def _workload(k: int) -> tuple[dict, dict]:
    w = [dict(jobs=6, wall_s=3204.0, runs=1374, busy_s=18406.0, efficiency=0.957, rerun_s=3.14, rerun_runs=1374,
              rerun_simulated=0, failing_rows=3, longest_run_s=888.0, targets=["esd_clamp_1v8:schematic"],
              date="2026-12-16 19:24", rerun_note="1,530 runs, none simulated; 237 s before"),
         dict(jobs=7, wall_s=2911.0, runs=1411, busy_s=17723.0, efficiency=0.869, rerun_s=4.27, rerun_runs=1412,
              rerun_simulated=5, failing_rows=4, longest_run_s=915.0, targets=["esd_clamp_1v8:schematic"],
              date="2027-02-03 05:46")][k]
    d = [dict(block="esd_clamp_1v8", workers=2, runs=524, local_s=244.2, dask_s=375.8,
              worst_relative_difference=0.0, date="2026-12-16 19:45"),
         dict(block="esd_clamp_1v8", workers=4, runs=531, local_s=233.3, dask_s=366.6,
              worst_relative_difference=1.5e-7, date="2027-02-03 07:58")][k]
    return w, d


def test_sections_10_and_11_print_only_measured_figures():
    a = benchmark_all.markdown(*_workload(0)) + benchmark_all.targets(_workload(0)[0])
    b = benchmark_all.markdown(*_workload(1)) + benchmark_all.targets(_workload(1)[0])
    allowed = {"10", "11", f"{benchmark_all.WALL_TARGET_MIN}", f"{benchmark_all.WALL_TARGET_CORES}",
               f"{benchmark_all.EFFICIENCY_TARGET}", f"{benchmark_all.RERUN_TARGET_S}"}
    assert not hand_written(a, b, allowed), "\n".join(a)
    text_a, text_b = "\n".join(a), "\n".join(b)
    # the re-run's own count of runs and of simulated ones; a hand-written note in the saved file is not printed
    assert "3.1 s (1374 runs, none simulated" in text_a and "1,530" not in text_a
    assert "4.3 s (1412 runs, 5 simulated" in text_b


def test_section_10_from_a_measurement_saved_without_the_rerun_count():
    w, d = _workload(0)
    for k in ("rerun_runs", "rerun_simulated"):
        del w[k]
    line = next(ln for ln in benchmark_all.markdown(w, d) if ln.startswith("- no-change re-run"))
    assert line == "- no-change re-run of the same workload: 3.1 s"


def _cace(k: int) -> dict:
    f = [(2.377e-12, 2.723e-07, 63, 2.403, 2.599, 21), (3.118e-12, 4.456e-07, 65, 2.517, 2.788, 29)][k]
    cace = lambda wall, rc, lines: {"wall_s": wall, "returncode": rc, "project_lines": lines,  # noqa: E731
                                    "figures": {"i_leak_A": list(f[0:3]), "v_clamp_V": list(f[3:6])}}
    return {"jobs": 6 + k, "cace_install_s": [27.2, 31.4][k], "nazap_install_s": [23.3, 19.8][k],
            "nazap_spec_lines": [96, 88][k], "cace_pdk_lib": cace([63.8, 71.3][k], k, [107, 113][k]),
            "cace_nazap_lib": cace([7.4, 8.8][k], 2 * k, [110, 117][k]),
            "nazap": {"wall_s": [3.4, 4.6][k], "figures": {"i_leak_A": [f[0] * 1.01, f[1], f[2]],
                                                           "v_clamp_V": [f[3] * 1.02, f[4] * 1.03, f[2]]},
                      "runs": {"i_leak_A": [63, 67][k], "v_clamp_V": [21, 25][k]}}}


def test_section_9_prints_only_measured_figures():
    a, b = benchmark_cace.markdown(_cace(0)), benchmark_cace.markdown(_cace(1))
    allowed = {"9", "1", benchmark_cace.CACE_VERSION.rsplit(".", 1)[0]}
    assert not hand_written(a, b, allowed), "\n".join(a)
    assert "leakage over 63 corners, TLP over 21" in a[0] and "leakage over 67 corners, TLP over 25" in b[0]


def test_section_9_install_time_not_known_is_not_a_figure():
    out = _cace(0)
    out["cace_install_s"] = None
    row = next(ln for ln in benchmark_cace.markdown(out) if ln.startswith("| install"))
    assert row.split("|")[2].strip() == "—"


def test_designer_lines_count_the_rows_and_bench_entries_of_the_spec():
    spec = ("benches:\n  b_one:\n    template: x\n    params: {a: 1}\n  b_one_global:\n    template: y\n"
            "  b_two: {template: z}\nrows:\n  - id: r1\n    bench: b_one\n    max: 1\n  - id: r1_mc\n    bench: b_one\n"
            "  - id: r2\n    bench: b_two\n")
    # templates 2 + 3 lines, rows r1 (3) and r2 (2), entries b_one (3) and b_two (1)
    assert benchmark_cace.designer_lines(spec, ["a\nb\n", "c\nd\ne\n"], ("r1", "r2"), ("b_one", "b_two")) == 14
    with pytest.raises(ValueError, match="cannot count"):
        benchmark_cace.designer_lines(spec, [], ("r3",), ())


def _ci(k: int) -> dict:
    return [dict(date="2026-12-16 16:10", wall_s=733.0, cpu_s=1026.0, returncode=0, load_avg_1min_at_end=12.2,
                 cores="0,1", jobs=2, machine_cores=8),
            dict(date="2027-03-04 11:23", wall_s=1417.0, cpu_s=2309.0, returncode=5, load_avg_1min_at_end=3.7,
                 cores="4-6", jobs=3, machine_cores=24)][k]


def test_section_7_and_its_target_print_only_measured_figures():
    a = benchmark.ci_lines(_ci(0), 64) + benchmark.ci_target(_ci(0))
    b = benchmark.ci_lines(_ci(1), 64) + benchmark.ci_target(_ci(1))
    allowed = {"7", "1", f"{benchmark.CI_TARGET_MIN}", f"{benchmark.CI_BUDGET_MIN}"}
    assert not hand_written(a, b, allowed), "\n".join(a)
    assert "on 2 cores" in a[0] and "`taskset -c 0,1`, JOBS=2" in a[0] and "on 8 cores" in a[2]
    assert "on 3 cores" in b[0] and "on 3 cores" in b[-1] and "on 24 cores" in b[2]
    assert benchmark.ci_target(None) == []


def test_section_6_points_at_an_entry_of_the_unmet_list():
    from nazap.unmet import load_unmet
    assert benchmark_views.UNMET_ID in {e.id for e in load_unmet()}
