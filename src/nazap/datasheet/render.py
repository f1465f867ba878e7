"""Write a block's datasheet: Markdown (committed, small) and HTML with plots (build/)."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

import jinja2

from .. import pdk
from ..check import RowResult
from ..yield_ import cpk_text
from ..corners import CORNER_SETS, corner_set
from ..spec import row_corners
from ..session import characterize
from ..spec import Spec, fmt
from .plots import adc_transfer_plot, histogram, waveform_plot
from .provenance import provenance_line, rel_path as _rel
from .verify import COMMITTED, EXTRACTED_NOTE  # the committed corner set; the extracted columns' note
from .verify import laid_out as _laid_out
from .worst_corners import NOTE as WORST_NOTE, table_lines as worst_table

HERE = Path(__file__).parent
PLOT_CORNERS = ("tt_27C_nom", "ss_m40C_low", "ff_125C_high")


def _verdict(rr: RowResult | None, no_bench: str = "not measured", view: str = "schematic") -> str:
    if rr is None:
        return "—"
    if rr.row.bench is None:
        return no_bench
    if rr.row.report_only and rr.passed:
        return "reported"
    if rr.passed:
        return "pass"
    from ..check import excused
    if rr.no_result:
        return "NO RESULT"
    return f"FAIL (unmet: {rr.row.unmet})" if excused(rr, view) else "FAIL"


def _span(rr: RowResult | None, unit: str) -> tuple[str, str, str]:
    if rr is None or not (rr.values or rr.mc_values):
        return ("—", "—", "—")
    return tuple(fmt(x, unit) if x == x else "—" for x in rr.span())


def _worst_delta(rr: RowResult | None, er: RowResult | None) -> str:
    """Extracted minus schematic, of the value nearest the limit (typical for reported rows), in the row's unit."""
    if rr is None or er is None or not rr.values or not er.values:
        return "—"
    (slo, styp, shi), (elo, etyp, ehi) = rr.span(), er.span()
    r = rr.row
    if r.max is not None and r.min is None:
        d = ehi - shi
    elif r.min is not None and r.max is None:
        d = elo - slo
    elif r.min is not None and r.max is not None:
        d = er.margin() - rr.margin()
    else:
        d = etyp - styp
    return fmt(d, r.unit) if d == d else "—"


def write_datasheet(spec: Spec, corners: str = "extreme", mc_runs=None, mc_seed=None, n_jobs=None,
                    quiet=False, out_dir=None, extra_rows: dict | None = None, extras_md: str = "") -> Path:
    """Characterize (cached) the schematic and, when it exists, the extracted view; write the datasheet.

    Without out_dir, a datasheet over every corner (the committed coverage) goes to datasheets/, one
    over fewer corners to build/datasheets/partial/ so it never replaces the committed one. Sections
    it cannot fill (extracted view, sign-off, corners or Monte Carlo outside the set) say why."""
    chosen = corner_set(corners)
    full = set(chosen) == set(CORNER_SETS[COMMITTED])
    if out_dir:
        out_dir = Path(out_dir)
    else:
        out_dir = pdk.ROOT / "datasheets" if full else pdk.BUILD / "datasheets" / "partial"
    img_dir = out_dir / spec.block
    runs, results = characterize(spec, corners, "schematic", mc_runs, mc_seed, n_jobs, True, quiet)
    ext_results = None
    gaps: list[str] = []
    laid_out = _laid_out(spec.block)
    pex = pdk.BUILD / "signoff" / spec.block / f"{spec.block}.pex.spice"
    if pex.is_file():
        _, ext_results = characterize(spec, corners, "extracted", mc_runs, mc_seed, n_jobs, True, quiet)
    elif laid_out:
        gaps.append(f"Extracted view: not characterized: `{_rel(pex)}` does not exist (run `make signoff`).")
    if not full:
        gaps.append(f"Corners: this datasheet covers the set `{corners}` ({len(chosen)} of "
                    f"{len(CORNER_SETS[COMMITTED])}); the committed `datasheets/{spec.block}.md` covers all.")
        for rr in results:
            r = rr.row
            if r.bench is None:
                continue
            if r.montecarlo:
                own = row_corners(r, CORNER_SETS["all"], montecarlo=True)
                left = [c.name for c in own if c not in chosen]
                if left:
                    gaps.append(f"`{r.id}`: Monte Carlo at {', '.join(left)} not run (outside `{corners}`).")
            else:
                own = row_corners(r, CORNER_SETS["all"])
                left = [c for c in own if c not in chosen]
                if left:
                    gaps.append(f"`{r.id}`: {len(left)} of its {len(own)} corners not run (outside `{corners}`).")
    ext_by_id = {r.row.id: r for r in ext_results} if ext_results else {}
    # an extracted column over fewer corners than the schematic one (a partial or stale extracted run) must say
    # so: its min/max, verdict and Δ would otherwise read as the full set's (issue 22 §2.3)
    for rr in results:
        er = ext_by_id.get(rr.row.id)
        if er is None or rr.row.bench is None:
            continue
        missing = sorted(set(rr.mc_values or rr.values) - set(er.mc_values or er.values))
        if missing:
            gaps.append(f"`{rr.row.id}`, extracted view: no figure at {', '.join(missing)} "
                        f"({len(missing)} of the schematic's {len(rr.mc_values or rr.values)} corners).")
    extra_rows = dict(extra_rows or {})
    signoff_md = ""
    layout_verdicts: dict[str, str] = {}  # rows measured from the layout with a limit: their sign-off verdict
    rep_path = pdk.BUILD / "signoff" / spec.block / "report.json"
    no_bench = "not measured: no bench"
    if laid_out and not rep_path.is_file():
        gaps.append(f"Sign-off: no report: `{_rel(rep_path)}` does not exist (run `make signoff`); "
                    "rows measured from the layout are not filled.")
        no_bench = "not measured: no sign-off report"
    if rep_path.is_file():
        import json
        rep = json.loads(rep_path.read_text())
        if rep.get("area_um2"):
            extra_rows.setdefault("area", f"{rep['area_um2']:.0f} µm²")
            from ..signoff import layout_row_failures
            failing, listed = layout_row_failures(spec, rep)
            layout_verdicts = {r.id: ("FAIL" if any(t.startswith(f"row {r.id}:") for t in failing) else
                                      f"FAIL (unmet: {r.unmet})" if any(t.startswith(f"row {r.id}:") for t in listed)
                                      else "pass") for r in spec.rows if r.bench is None and r.measure
                              and not r.report_only}
        kl = rep.get("klayout_drc")
        klvs = rep.get("klayout_lvs")
        removed = (rep.get("pex_coupling_copies_removed") or {}).get("removed_F", {})
        cap_note = ("; the substrate copy of coupling capacitance that Magic's extresist adds was removed ("
                    + ", ".join(f"{n} {v * 1e15:.0f} fF" for n, v in sorted(removed.items())) + ")") if removed else ""
        signoff_md = (
            "## Sign-off\n\n| check | result |\n|---|---|\n"
            f"| Magic DRC, drc(full), whole block | {rep['drc']['count']} errors |\n"
            f"| KLayout sky130A_mr.drc (feol, beol, offgrid) | {kl['count'] if kl else 'not run'} errors |\n"
            f"| netgen LVS (pins, device sizes) | {'match' if rep['lvs']['match'] else 'FAIL'}"
            f"{', property errors' if rep['lvs']['property_errors'] else ''} |\n"
            f"| KLayout LVS, sky130.lvs (second opinion) | "
            f"{('match' if klvs['match'] else 'FAIL') if klvs else 'not run'} |\n"
            f"| layout area (bounding box) | {rep['area_um2']:.0f} µm² |\n"
            f"| extraction | R and C (Magic extresist), the `extracted` view below{cap_note} |\n")
        gds = pdk.BUILD / "layout" / spec.block / f"{spec.block}.gds"
        if gds.is_file() and shutil.which("klayout"):
            img_dir.mkdir(parents=True, exist_ok=True)
            subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"png={img_dir / 'layout.png'}",
                            "-r", str(pdk.ROOT / "signoff" / "layout_png.py")], check=False,
                           stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=120)
    rows, failing, mc, revisions = [], [], [], []
    for rr in results:
        r = rr.row
        lo, typ, hi = _span(rr, r.unit)
        if r.id in extra_rows:  # rows measured outside the benches (e.g. area from layout)
            lo = typ = hi = extra_rows[r.id]
        m = rr.margin()
        er = ext_by_id.get(r.id)
        elo, etyp, ehi = _span(er, r.unit)
        if r.id in extra_rows:
            elo = etyp = ehi = extra_rows[r.id]
        yld = "; ".join(f"{s.yield_:.3f} ({s.lower95:.3f})" for s in rr.mc.values()) if rr.mc else "—"
        rows.append(dict(id=r.id, parameter=r.parameter.replace("|", "\\|"), limit=r.limit_text(), brief=r.brief, source=r.source,
                         min=lo, typ=typ, max=hi, margin=fmt(m, r.unit) if m == m else "—", yield_=yld,
                         verdict=layout_verdicts.get(r.id, "reported") if r.id in extra_rows else _verdict(rr, no_bench), ext_min=elo, ext_typ=etyp, ext_max=ehi,
                         delta=_worst_delta(rr, er) if r.id not in extra_rows else "—",
                         ext_verdict=(layout_verdicts.get(r.id, "reported") if r.id in extra_rows
                                      else _verdict(er, no_bench, "extracted")) if er else "—"))
        if not rr.passed:
            failing.append(f"{r.id}: " + ", ".join(rr.failures + rr.errors))
        for c, s in rr.mc.items():
            mc.append(dict(row=r.id, corner=c, n=s.n, yield_=f"{s.yield_:.3f}", lower=f"{s.lower95:.3f}",
                           mean=fmt(s.mean, r.unit), sigma=fmt(s.sigma, r.unit), worst=fmt(s.worst, r.unit),
                           cpk=cpk_text(s.cpk)))
        if r.revision:
            revisions.append(dict(id=r.id, old=fmt(r.revision.old, r.unit), new=fmt(r.revision.new, r.unit),
                                  analysis=r.revision.analysis))
    plots = []
    for name, bench in spec.benches.items():
        if not bench.waveforms:
            continue
        raws = {}
        for c in PLOT_CORNERS:
            for res in runs.results.values():
                if res.job.bench == name and res.job.corner.name.startswith(c.split("_")[0] + "_") \
                        and not res.job.mc_runs and res.raw is not None and c in _canon_names(res.job.corner.name, c):
                    raws[res.job.corner.name] = res.raw
        p = waveform_plot(raws, bench.waveforms, f"{spec.block}: {name}", img_dir / f"{name}.png")
        if p:
            plots.append(dict(title=name, path=str(p.relative_to(out_dir))))
    for name, bench in spec.benches.items():
        if bench.post != "adc_code_test":
            continue
        raws = {r.job.corner.name: r.raw for r in runs.results.values()
                if r.job.bench == name and not r.job.mc_runs and r.job.corner.name in PLOT_CORNERS}
        ctx = next((r for r in runs.results.values() if r.job.bench == name), None)
        if ctx is None:
            continue
        from ..bench import render as render_deck
        deck_ctx = render_deck(spec, bench, ctx.job.corner, "schematic").context
        p = adc_transfer_plot(raws, deck_ctx, f"{spec.block}: {name} (code transitions)",
                              img_dir / f"{name}_transfer.png")
        if p:
            plots.append(dict(title=f"{name} transfer", path=str(p.relative_to(out_dir))))
    from .post_plots import POST_PLOTS
    for name, bench in spec.benches.items():
        fns = POST_PLOTS.get(bench.post or "", [])
        done = [r for r in runs.results.values() if r.job.bench == name and not r.job.mc_runs and r.raw is not None]
        if not fns or not done:
            continue
        from ..bench import render as render_deck
        raws = {r.job.corner.name: r.raw for r in done if any(_canon_names(r.job.corner.name, c) for c in PLOT_CORNERS)}
        if not raws:
            continue
        deck_ctx = render_deck(spec, bench, done[0].job.corner, "schematic").context
        for fn in fns:
            for title, p in fn(raws, deck_ctx, name, img_dir):
                plots.append(dict(title=title, path=str(p.relative_to(out_dir))))
    for rr in results:
        if rr.mc_values:
            p = histogram(rr.mc_values, rr.row.min, rr.row.max, rr.row.unit,
                          f"{spec.block}: {rr.row.id} (Monte Carlo)", img_dir / f"mc_{rr.row.id}.png",
                          quantity=rr.row.measure or rr.row.id)
            plots.append(dict(title=f"Monte Carlo {rr.row.id}", path=str(p.relative_to(out_dir))))
    layout_png = out_dir / spec.block / "layout.png"
    if layout_png.is_file():
        plots.append(dict(title="layout", path=str(layout_png.relative_to(out_dir))))
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(HERE)), keep_trailing_newline=True)
    md = env.get_template("datasheet.md.j2").render(
        spec=spec, spec_rel=str(spec.path.resolve().relative_to(pdk.ROOT)) if spec.path.resolve().is_relative_to(pdk.ROOT) else str(spec.path),
        provenance=provenance_line(spec), extracted_note=EXTRACTED_NOTE,
        corners=corners, n_corners=len(corner_set(corners)), rows=rows, failing=failing, mc=mc,
        revisions=revisions, plots=plots, worst_note=WORST_NOTE,
        worst=worst_table({"schematic": results, **({"extracted": ext_results} if ext_results else {})}),
        extracted=bool(ext_results), extras=signoff_md + extras_md, gaps=gaps)
    out_dir.mkdir(parents=True, exist_ok=True)
    md_path = out_dir / f"{spec.block}.md"
    md_path.write_text(md)
    html_dir = pdk.BUILD / "datasheets" if out_dir.resolve() == (pdk.ROOT / "datasheets").resolve() else out_dir
    write_html(md, out_dir, html_dir, spec.block)
    return md_path


def _canon_names(name: str, wanted: str) -> str:
    """Match a run's (canonical) corner name against a plot corner, ignoring axes a bench does not use."""
    sec, temp, sup = name.split("_")
    w_sec, w_temp, w_sup = wanted.split("_")
    return wanted if sec == w_sec and temp in (w_temp, "27C") and sup in (w_sup, "nom") else ""


def write_html(md: str, md_dir: Path, html_dir: Path, block: str) -> Path:
    """Render the Markdown datasheet to <html_dir>/<block>.html with the `markdown` library (tables,
    emphasis, code); its images are copied beside it (<html_dir>/<block>/) and linked by relative path,
    so the page still works when its folder is moved."""
    import markdown

    html_dir.mkdir(parents=True, exist_ok=True)
    src_img, dst_img = md_dir / block, html_dir / block
    if src_img.is_dir() and src_img.resolve() != dst_img.resolve():
        shutil.copytree(src_img, dst_img, dirs_exist_ok=True)
    body = markdown.markdown(md, extensions=["tables", "fenced_code"], output_format="html")
    p = html_dir / f"{block}.html"
    p.write_text("<!DOCTYPE html>\n<html><head><meta charset='utf-8'><title>" + block + " datasheet</title>\n"
                 "<style>body{font-family:sans-serif;max-width:80em;margin:auto}table{border-collapse:collapse}"
                 "td,th{border:1px solid #999;padding:2px 6px;font-size:90%}img{max-width:100%}</style>\n"
                 "</head><body>\n" + body + "\n</body></html>\n")
    return p
