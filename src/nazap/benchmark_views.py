"""Schematic against extracted view, per bench: CPU time and figure deltas (part of `make bench`).

Three configurations of every bench of the laid-out blocks, over a corner set:
- `sch`: the schematic view, the benches as committed;
- `ext`: the extracted view as committed (reduced R+C network, KLU where the bench enables it, tmax per bench);
- `ref`: the unaccelerated extracted run: the full R+C network (`<block>.pex_full.spice`) and the benches'
  reference settings (`accelerate=false`: no KLU, the old 0.1 ns / 5 ns / ramp/2000 maximum steps).
CPU seconds are the ngspice processes' own (os.wait4), so parallel runs and other load do not inflate them.
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from dataclasses import dataclass, field
from pathlib import Path

from . import ngspice, pdk
from .bench import canonical_corner, render
from .blocks import load_block
from .corners import corner_set
from .runner import plan

OUT = pdk.BUILD / "bench" / "views"
CONFIGS = ("sch", "ext", "ref")
RATIO_TARGET = 10.0  # extracted bench CPU time against its schematic's
DELTA_TARGET = 0.01  # accelerated extracted figures against the unaccelerated run
FLOOR_OF_LIMIT = 1e-3  # a figure near zero is scaled by this share of its row's limit
FLOOR_OF_UNIT = 1e-9  # ... or, without a row, by this much of its unit
UNMET_ID = "bench-extracted-vs-schematic"  # docs/unmet.yaml: the levers tried, with their figures


@dataclass
class BenchTimes:
    """CPU seconds per configuration summed over corners, and figures per configuration and corner."""
    block: str
    bench: str
    cpu_s: dict[str, float] = field(default_factory=lambda: {c: 0.0 for c in CONFIGS})
    runs: int = 0
    failed: dict[str, list[str]] = field(default_factory=lambda: {c: [] for c in CONFIGS})
    figures: dict[str, dict[str, dict[str, float]]] = field(default_factory=lambda: {c: {} for c in CONFIGS})
    floors: dict[str, float] = field(default_factory=dict)  # figure -> smallest scale (FLOOR_OF_LIMIT of its limit)
    netlist: dict = field(default_factory=dict)  # the block's netlists as run (netlist_facts)

    def ratio(self, a: str, b: str) -> float:
        return self.cpu_s[a] / self.cpu_s[b] if self.cpu_s[b] > 0 else math.nan

    def worst_delta(self) -> tuple[str, float, float, float]:
        """(figure@corner, ext value, ref value, relative delta) with the largest |ext − ref| / |ref|."""
        worst = ("—", math.nan, math.nan, 0.0)
        for corner, ref in self.figures["ref"].items():
            ext = self.figures["ext"].get(corner, {})
            for name, r in ref.items():
                e = ext.get(name, math.nan)
                if not (math.isfinite(r) and math.isfinite(e)):
                    continue
                # a figure without a row (e.g. V(VDD) of the negative pad stress, ~1e-17 V) is numerical
                # zero below 1e-9 of its unit (nV, nA)
                scale = max(abs(r), abs(e), self.floors.get(name.replace(" (MC max)", ""), FLOOR_OF_UNIT))
                d = abs(e - r) / scale if scale > 0 else 0.0
                if name.endswith("_LSB") and abs(e - r) <= ref.get("step_LSB", 0.0) + 1e-12:
                    d = 0.0  # within the ramp's resolution (one input step between two samples)
                if d >= worst[3]:
                    worst = (f"{name}@{corner}", e, r, d)
        return worst


def _run(spec, bench, corner, view, job, overrides, dut, folder: Path):
    """Render and run one deck in folder; return (cpu_s, figures or None when the run failed)."""
    deck = render(spec, bench, corner, view, job.mc_runs, job.mc_seed, overrides=overrides, dut=dut)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    path = folder / "deck.spice"
    path.write_text(deck.text)
    done = ngspice.run_deck(path, timeout_s=max(bench.timeout_s, 1800))
    scalars, mc = ngspice.parse_results(done.log.read_text(errors="replace"))
    if bench.post and done.returncode == 0 and (folder / "out.raw").is_file():
        from .post import POST
        scalars.update(POST[bench.post](ngspice.read_raw(folder / "out.raw"), deck.context))
    for name, values in mc.items():  # Monte Carlo: the worst (largest) value of the chunk
        scalars[f"{name} (MC max)"] = max(values) if values else math.nan
    ok = done.returncode == 0 and not done.timed_out and bool(scalars)
    return done.cpu_s, (scalars if ok else None)


def compare_views(blocks=("esd_clamp_1v8", "esd_in_1v8"), corners: str = "extreme", mc_runs: int = 20,
                  jobs: int = 3) -> list[BenchTimes]:
    """Run every bench of each block over the corner set in the three configurations; per-bench times."""
    tasks, table = [], {}
    for block in blocks:
        spec = load_block(block)
        full = pdk.BUILD / "signoff" / block / f"{block}.pex_full.spice"
        facts = netlist_facts(spec)
        for job in {j.label: j for j in plan(spec, corner_set(corners), mc_runs=mc_runs)}.values():
            bench = spec.benches[job.bench]
            bt = table.setdefault((block, job.bench), BenchTimes(block, job.bench, floors={
                r.measure: FLOOR_OF_LIMIT * max(abs(r.max or 0.0), abs(r.min or 0.0)) for r in spec.rows if r.measure},
                netlist=facts))
            bt.runs += 1
            corner = canonical_corner(bench, job.corner)
            for cfg in CONFIGS:
                view = "schematic" if cfg == "sch" else "extracted"
                over = {"accelerate": False} if cfg == "ref" else None
                dut = full if cfg == "ref" else None
                folder = OUT / block / cfg / job.label
                tasks.append((bt, cfg, job.label, (spec, bench, corner, view, job, over, dut, folder)))
    # the long runs first: reference, then accelerated extracted, the ADC code test first within each
    tasks.sort(key=lambda t: (CONFIGS.index(t[1]) * -1, "adc" not in t[0].bench))

    def go(task):
        bt, cfg, label, args = task
        return bt, cfg, label, _run(*args)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for bt, cfg, label, (cpu, figs) in pool.map(go, tasks):
            bt.cpu_s[cfg] += cpu
            if figs is None:
                bt.failed[cfg].append(label)
            else:
                bt.figures[cfg][label.split("/", 1)[1]] = figs
    rows = list(table.values())
    (OUT / "results.json").write_text(json.dumps([asdict(r) for r in rows], indent=1))
    return rows


def load_saved() -> list[BenchTimes]:
    """The results of the last compare_views run (build/bench/views/results.json)."""
    return [BenchTimes(**d) for d in json.loads((OUT / "results.json").read_text())]


_MOS = re.compile(r"^([XxMm]\S*)\s.*\bsky130_fd_pr__[np]fet", re.M)


def _mos_names(text: str) -> list[str]:
    """Instance names of the MOSFETs (sky130_fd_pr__nfet/pfet) in a netlist, continuation lines joined."""
    return [m.group(1) for m in _MOS.finditer(re.sub(r"\n\+", " ", text))]


def netlist_facts(spec) -> dict:
    """The block's netlists as the runs use them: MOSFET instances on the schematic and after extraction, the
    schematic instance that extraction splits into the most (its fingers, `<name>_F<i>`), and the R+C network's
    nodes before and after sign-off's reduction (its report). Empty where sign-off has not run."""
    folder = pdk.BUILD / "signoff" / spec.block
    out: dict = {}
    ext = folder / f"{spec.block}.pex.spice"
    if ext.is_file():
        got = _mos_names(ext.read_text())
        groups = Counter(re.sub(r"_F\d+$", "", n) for n in got).most_common(1)
        out.update(mos_sch=len(_mos_names(Path(spec.design).read_text())), mos_ext=len(got),
                   largest=list(groups[0]) if groups else None)
    rep = folder / "report.json"
    red = json.loads(rep.read_text()).get("pex_reduction") if rep.is_file() else None
    if red:
        out.update(nodes_full=red["nodes_before"], nodes_reduced=red["nodes_after"], tau_max_s=red["tau_max_s"])
    return out


def _facts(rows: list[BenchTimes], block: str) -> dict:
    return next((r.netlist for r in rows if r.block == block and r.netlist), {})


def netlist_lines(rows: list[BenchTimes]) -> list[str]:
    """The netlists of the runs (netlist_facts, saved with them); nothing for runs saved without them."""
    out = []
    for block in sorted({r.block for r in rows}):
        f, parts = _facts(rows, block), []
        if f.get("mos_ext"):
            parts.append(f"{f['mos_sch']} MOSFET instances on the schematic, {f['mos_ext']} after extraction")
        if "nodes_full" in f:
            parts.append(f"R+C network of {f['nodes_full']} nodes, {f['nodes_reduced']} after reduction "
                         f"(nazap.pex_reduce, τ below {f['tau_max_s']:g} s)")
        if parts:
            out.append(f"- {block}: " + "; ".join(parts))
    return ["", "Netlists as run (sign-off's, read when the runs were made):"] + out if out else []


def markdown(rows: list[BenchTimes], corners: str) -> list[str]:
    """Section of docs/benchmarks.md: per-bench CPU seconds, ratios and the largest figure change."""
    out = [f"## 6. Schematic against extracted view, per bench ({corners} corners, CPU seconds of ngspice)", "",
           "*sch*: schematic; *ext*: extracted view as run (reduced R+C network, KLU where the bench enables it, "
           "tmax per bench); *ref*: the unaccelerated extracted run (full R+C network, no KLU, the old maximum "
           "steps). Δ: the largest |ext − ref| / |ref| over the bench's figures and corners (a figure near zero "
           f"is scaled by {FLOOR_OF_LIMIT:g} of its row's limit, or by {FLOOR_OF_UNIT:g} of its unit without a row; "
           "INL/DNL differences within one ramp step count as 0).", "",
           "| block | bench | runs | sch (s) | ext (s) | ref (s) | ext/sch | ref/sch | ref/ext | largest Δ (figure@corner: ext vs ref) |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    tot = {c: 0.0 for c in CONFIGS}
    for r in sorted(rows, key=lambda r: -r.cpu_s["ref"]):
        name, e, f, d = r.worst_delta()
        fail = "; ".join(f"{c} failed: {', '.join(v)}" for c, v in r.failed.items() if v)
        delta = f"{d * 100:.2f} % ({name}: {e:.6g} vs {f:.6g})" if name != "—" else "—"
        out.append(f"| {r.block} | {r.bench} | {r.runs} | {r.cpu_s['sch']:.1f} | {r.cpu_s['ext']:.1f} | "
                   f"{r.cpu_s['ref']:.1f} | {r.ratio('ext', 'sch'):.1f} | {r.ratio('ref', 'sch'):.1f} | "
                   f"{r.ratio('ref', 'ext'):.1f} | {delta}{' — ' + fail if fail else ''} |")
        for c in CONFIGS:
            tot[c] += r.cpu_s[c]
    out.append(f"| all | | | {tot['sch']:.0f} | {tot['ext']:.0f} | {tot['ref']:.0f} | "
               f"{tot['ext'] / tot['sch']:.1f} | {tot['ref'] / tot['sch']:.1f} | {tot['ref'] / tot['ext']:.1f} | |")
    out += netlist_lines(rows)
    over = [r for r in rows if r.ratio("ext", "sch") > RATIO_TARGET]
    if over:  # the analysis of docs/unmet.yaml's entry; its figures are this measurement's
        blocks = sorted({r.block for r in over})
        split = {b: _facts(rows, b).get("largest") for b in blocks}  # [instance, extracted instances]
        fingers = [f"{b}: {lg[0]} is {lg[1]} BSIM4 instances after extraction against 1 on the schematic"
                   for b, lg in split.items() if lg and lg[1] > 1]
        out += ["", f"Not met, ≤ {RATIO_TARGET:g}× per bench ({', '.join(blocks)}): every finger of a multi-finger FET "
                "is a BSIM4 instance of its own after extraction" + (f" ({'; '.join(fingers)})" if fingers else "")
                + ", and their device load is most of each time point; the overshoot and power-up benches' own time "
                "points are set by the circuit, not by the maximum step. Merging groups of fingers (an approximation "
                "to be shown against the full network) is the lever left; the levers kept so far, each with its "
                f"measured effect, are the attempts of docs/unmet.yaml `{UNMET_ID}`."]
    return out


def per_corner(rows: list[BenchTimes], bench: str, names: tuple[str, ...]) -> list[str]:
    """Section 8: one bench's figures per corner on the three configurations (the short form's argument)."""
    r = next((x for x in rows if x.bench == bench), None)
    if r is None:
        return []
    out = [f"## 8. {bench} per corner (the CI short form's argument, src/nazap/short_form.py)", "",
           "| corner | " + " | ".join(f"{n} {c}" for n in names for c in CONFIGS) + " |",
           "|---|" + "---|" * (len(names) * len(CONFIGS))]
    for corner in sorted(set().union(*(r.figures[c].keys() for c in CONFIGS))):
        cells = [f"{r.figures[c].get(corner, {}).get(n, math.nan):.4g}" for n in names for c in CONFIGS]
        out.append(f"| {corner} | " + " | ".join(cells) + " |")
    return out


def targets(rows: list[BenchTimes]) -> list[str]:
    """Target lines: each extracted bench ≤ 10× its schematic CPU time, figures within 1 %."""
    over = [f"{r.bench} {r.ratio('ext', 'sch'):.1f}×" for r in rows if r.ratio("ext", "sch") > RATIO_TARGET]
    worst = max(rows, key=lambda r: r.worst_delta()[3])
    name, e, f, d = worst.worst_delta()
    return [f"- extracted bench ≤ {RATIO_TARGET:g}× its schematic CPU time: "
            + ("met for every bench" if not over else "not met: " + ", ".join(over)),
            f"- accelerated extracted figures within {DELTA_TARGET * 100:g} % of the unaccelerated run: largest Δ "
            f"{d * 100:.2f} % ({worst.bench} {name}) — "
            f"{'met' if d <= DELTA_TARGET else 'see the row: within the bench resolution?'}"]


def update_doc(rows: list[BenchTimes], ci: dict | None, corners: str = "extreme") -> str:
    """Put sections 6-8 and their target lines into docs/benchmarks.md, keeping sections 1-5 as they were
    last measured (a full `make bench` rewrites the whole file)."""
    from .benchmark import ci_lines, ci_target  # one wording for section 7 and its target
    doc = pdk.ROOT / "docs" / "benchmarks.md"
    text = doc.read_text()
    head, _, tail = text.partition("\n## Targets")
    head = head.split("\n## 6. ")[0].rstrip("\n")
    tail_lines = [ln for ln in tail.splitlines()[1:] if ln.strip() and not ln.startswith(
        ("- extracted bench", "- accelerated extracted", "- `make test`"))]
    new = ([head, ""] + markdown(rows, corners) + [""] + ci_lines(ci, os.cpu_count()) + [""]
           + per_corner(rows, "adc_code_test_protected", ("code_errors", "missing_codes", "inl_max_LSB", "dnl_max_LSB"))
           + ["", "## Targets", ""] + tail_lines + targets(rows) + ci_target(ci))
    doc.write_text("\n".join(new) + "\n")
    return doc.read_text()


if __name__ == "__main__":
    import sys
    corners = os.environ.get("NAZAP_BENCH_CORNERS", "extreme")
    if "--write-doc" in sys.argv:  # from the saved runs (build/bench/views, build/bench/ci)
        saved = pdk.BUILD / "bench" / "ci" / "result.json"
        print(update_doc(load_saved(), json.loads(saved.read_text()) if saved.is_file() else None, corners))
        sys.exit(0)
    rows = compare_views(corners=corners, jobs=int(os.environ.get("JOBS", "3")))
    print("\n".join(markdown(rows, corners) + [""] + targets(rows)))
