"""`make bench`, section 9: nazap side by side with CACE (PyPI `cace`) on the same block and benches.

The clamp's leakage (every process and R/C section, temperature and supply: 63 runs) and TLP (section and
temperature: 21 runs) benches, characterized once with CACE 2.13 and once with nazap, one after the other on
this machine with the same number of parallel ngspice processes. Measured: set-up (a fresh environment with
the tool installed, and the project files a designer writes), wall time of the characterization, and the
figures each tool reports (min/max over the corners).

CACE is installed only in the benchmark's own environment (build/bench/cace-venv). Its project is written
under build/bench/cace/ from the clamp's schematic netlist and two CACE testbench templates that hold the
same circuit, sources and analyses as nazap's benches, in CACE's `CACE{condition}` syntax. Two CACE set-ups
are run: the way its users run it (the PDK's full `sky130.lib.spice` per run) and with nazap's one-section
corner libraries, so the engine's own overhead shows apart from the model-loading cost.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import time
from collections import Counter
from pathlib import Path

from . import pdk
from .blocks import load_block
from .corners import corner_set
from .session import Target, characterize_many

CACE_VERSION = "2.13.0"
BASE = pdk.BUILD / "bench"
SECTIONS = ("tt", "ss", "ff", "sf", "fs", "hh", "ll")
BLOCK = "esd_clamp_1v8"
ROWS = {"leakage": "i_leak_A", "clamped_voltage": "v_clamp_V"}  # nazap's rows -> CACE's result variables

_LEAKAGE = """\
* CACE testbench: leakage of the clamp at VDD (the circuit of nazap's benches/clamp_leakage.spice.j2)
{models}
.include CACE{{DUT_path}}
.temp CACE{{temperature}}
.option gmin=1e-15 reltol=1e-4
Vdd vdd 0 CACE{{vdd}}
X1 vdd 0 esd_clamp_1v8
.control
op
let i_leak_A = -i(vdd)
echo $&i_leak_A > CACE{{simpath}}/CACE{{filename}}_CACE{{N}}.data
.endc
.end
"""

_TLP = """\
* CACE testbench: 1.33 A TLP-like pulse into VDD (the circuit of nazap's benches/clamp_tlp.spice.j2)
{models}
.include CACE{{DUT_path}}
.temp CACE{{temperature}}
.option reltol=1e-4 method=gear
Itlp 0 vdd pwl(0 0 6n 1.33 406n 1.33 412n 0)
Cpad vdd 0 1p
X1 vdd 0 esd_clamp_1v8
.control
tran 0.1n 500n 0 1n
meas tran v_clamp_V max v(vdd) from=0 to=406n
echo $&v_clamp_V > CACE{{simpath}}/CACE{{filename}}_CACE{{N}}.data
.endc
.end
"""

_SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# CACE 2.13 takes ngspice testbenches only as xschem schematics (it substitutes the conditions in the .sch,
# then netlists each run with xschem); the deck goes into the schematic as one code block
_SCH = """v {{xschem version=3.4.6 file_version=1.2}}
G {{}}
K {{}}
V {{}}
S {{}}
E {{}}
C {{devices/code_shown.sym}} 0 0 0 0 {{name=TB only_toplevel=false value="{deck}"}}
"""


def _schematic(deck: str) -> str:
    """An xschem testbench holding deck as its code block (its .end left to xschem)."""
    body = deck.replace(".end\n", "").replace("\\", "\\\\").replace('"', '\\"')
    body = re.sub(r"CACE\{([^}]*)\}", r"CACE\\{\1\\}", body)  # braces are escaped inside an xschem attribute
    return _SCH.format(deck=body)


# the DUT's symbol, which CACE copies beside each run (its pins; the code block instantiates the DUT itself)
_SYM = """v {xschem version=3.4.6 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=VSS dir=inout}
"""


def _models(variant: str) -> str:
    if variant == "pdk_lib":  # how CACE projects load SKY130
        return ".lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined/sky130.lib.spice CACE{corner}"
    return ".include CACE{nazap_models}/sky130_CACE{corner}.lib.spice"  # nazap's one-section libraries


def _datasheet(variant: str) -> str:
    sections = ", ".join(SECTIONS)
    models = (f"  nazap_models:\n    display: nazap model folder\n    typical: {pdk.BUILD / 'models'}\n"
              if variant != "pdk_lib" else "")
    return f"""\
name: esd_clamp_1v8
description: RC-triggered 1.8 V rail clamp (nazap), leakage and TLP benches
PDK: sky130A
cace_format: 5.2
authorship:
  designer: nazap benchmark
  creation_date: 2026-12-16
paths:
  root: ..
  schematic: xschem
  netlist: netlist
  templates: cace/templates
  verilog: spice
  runs: runs
pins:
  VDD: {{description: supply, type: power, direction: inout}}
  VSS: {{description: ground, type: ground, direction: inout}}
default_conditions:
{models}  corner:
    display: Corner
    typical: tt
  temperature:
    display: Temperature
    unit: °C
    typical: 27
  vdd:
    display: VDD
    unit: V
    typical: 1.8
parameters:
  leakage:
    display: Leakage at VDD
    spec:
      i_leak_A:
        display: Leakage
        unit: A
        maximum: {{value: 1.0e-6}}
    tool:
      ngspice:
        template: leakage.sch
        format: ascii
        suffix: .data
        variables: [i_leak_A]
        spiceinit_path: cace/spiceinit
    conditions:
      corner: {{enumerate: [{sections}]}}
      temperature: {{enumerate: [-40, 27, 125]}}
      vdd: {{enumerate: [1.62, 1.8, 1.98]}}
  tlp:
    display: Clamped voltage at 1.33 A
    spec:
      v_clamp_V:
        display: Clamped voltage
        unit: V
        maximum: {{value: 3.6}}
    tool:
      ngspice:
        template: tlp.sch
        format: ascii
        suffix: .data
        variables: [v_clamp_V]
        spiceinit_path: cace/spiceinit
    conditions:
      corner: {{enumerate: [{sections}]}}
      temperature: {{enumerate: [-40, 27, 125]}}
"""


def write_project(variant: str) -> tuple[Path, int]:
    """Write the CACE project of the clamp (variant 'pdk_lib' or 'nazap_lib'); return its folder and the
    number of lines a designer writes for it (datasheet and templates)."""
    root = BASE / "cace" / variant
    shutil.rmtree(root, ignore_errors=True)
    (root / "cace" / "templates").mkdir(parents=True)
    for d in ("spice", "netlist/schematic", "xschem"):
        (root / d).mkdir(parents=True)
    spec = load_block(BLOCK)
    # CACE 2.13 regenerates its netlist from an xschem schematic; a SPICE-only block is given through the
    # datasheet's `verilog` path (CACE then skips the regeneration) and the schematic netlist folder that its
    # testbenches include, with an xschem symbol for its pins
    for d in ("spice", "netlist/schematic"):
        shutil.copy(spec.design, root / d / "esd_clamp_1v8.spice")
    (root / "xschem" / "esd_clamp_1v8.sym").write_text(_SYM)
    files = {"cace/esd_clamp_1v8.yaml": _datasheet(variant),
             "cace/templates/leakage.sch": _schematic(_LEAKAGE.format(models=_models(variant))),
             "cace/templates/tlp.sch": _schematic(_TLP.format(models=_models(variant))),
             "cace/spiceinit": _SPICEINIT}
    for rel, text in files.items():
        (root / rel).write_text(text)
    return root, sum(t.count("\n") for t in files.values())


def cace_env() -> tuple[Path, float]:
    """The benchmark's own environment with CACE installed: (its cace executable, seconds the install took;
    0 when it was already there)."""
    venv = BASE / "cace-venv"
    exe = venv / "bin" / "cace"
    if exe.is_file():
        return exe, 0.0  # not measured: compare() keeps the last measured install time
    t0 = time.perf_counter()
    subprocess.run(["python3", "-m", "venv", str(venv)], check=True)
    subprocess.run([str(venv / "bin" / "pip"), "install", "-q", f"cace=={CACE_VERSION}"], check=True)
    return exe, time.perf_counter() - t0


def _cace_figures(root: Path) -> dict[str, tuple[float, float, int]]:
    """(min, max, number of results) of each CACE result variable, read from the result files of its run."""
    out: dict[str, list[float]] = {}
    for data in root.glob("runs/**/*.data"):
        param = "i_leak_A" if "leakage" in str(data) else "v_clamp_V"
        for tok in data.read_text().split():
            try:
                out.setdefault(param, []).append(float(tok))
            except ValueError:
                pass
    return {k: (min(v), max(v), len(v)) for k, v in out.items()}


def run_cace(exe: Path, root: Path, jobs: int) -> dict:
    """Characterize the project with CACE: wall seconds, exit code, figures."""
    env = {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "PDK": "sky130A"}
    t0 = time.perf_counter()
    done = subprocess.run([str(exe), "cace/esd_clamp_1v8.yaml", "-j", str(jobs), "--no-plot",
                           "--no-progress-bar", "--nofail", "--parallel-parameters", "2"],
                          cwd=root, env=env, capture_output=True, text=True)
    wall = time.perf_counter() - t0
    (root / "cace.log").write_text(done.stdout + done.stderr)
    return {"wall_s": wall, "returncode": done.returncode, "figures": _cace_figures(root)}


def run_nazap(jobs: int) -> dict:
    """The same two rows with nazap, uncached: wall seconds, figures and the runs per bench."""
    spec = load_block(BLOCK)
    t0 = time.perf_counter()
    [(_, runs, results)] = characterize_many([Target(spec, "schematic", "all", tuple(ROWS))],
                                             n_jobs=jobs, use_cache=False, quiet=True)
    wall = time.perf_counter() - t0
    figures = {}
    for rr in results:
        vals = [v for v in rr.values.values() if v == v]
        figures[ROWS[rr.row.id]] = (min(vals), max(vals), len(vals))
    per_bench = Counter(r.job.bench for r in runs.results.values())
    return {"wall_s": wall, "figures": figures,
            "runs": {ROWS[r]: per_bench[spec.row(r).bench] for r in ROWS}}


def nazap_setup_s() -> float:
    """Seconds to make nazap's environment from nothing (a fresh venv, `pip install -e .`), measured in a
    throw-away folder so the project's own venv is untouched."""
    tmp = BASE / "nazap-venv"
    shutil.rmtree(tmp, ignore_errors=True)
    t0 = time.perf_counter()
    subprocess.run(["python3", "-m", "venv", str(tmp)], check=True)
    subprocess.run([str(tmp / "bin" / "pip"), "install", "-q", "-e", str(pdk.ROOT)], check=True)
    took = time.perf_counter() - t0
    shutil.rmtree(tmp, ignore_errors=True)
    return took


def compare(jobs: int | None = None) -> dict:
    """Run both tools on the clamp's leakage and TLP benches; save and return every measurement."""
    jobs = jobs or len(os.sched_getaffinity(0))
    corner_set("all")  # the corner list both runs cover (63 leakage, 21 TLP points)
    for section in SECTIONS:  # nazap's corner libraries, for the second CACE set-up
        pdk.corner_lib(section)
    exe, install_s = cace_env()
    saved = BASE / "cace.json"
    old = json.loads(saved.read_text()) if saved.is_file() else {}
    # CACE's environment already there: its install time is the last one measured, or not known (None)
    out = {"jobs": jobs, "cace_install_s": install_s or old.get("cace_install_s") or None,
           "nazap_install_s": nazap_setup_s(), "nazap_spec_lines": _spec_lines()}
    for variant in ("pdk_lib", "nazap_lib"):
        root, lines = write_project(variant)
        out[f"cace_{variant}"] = {**run_cace(exe, root, jobs), "project_lines": lines}
    out["nazap"] = run_nazap(jobs)
    saved.write_text(json.dumps(out, indent=1))
    return out


def _spec_lines() -> int:
    """Lines a nazap user writes for these two rows: their bench templates, and their rows and bench entries
    in the spec."""
    spec = load_block(BLOCK)
    benches = sorted({spec.row(r).bench for r in ROWS})
    templates = [Path(spec.benches[b].template).read_text() for b in benches]
    return designer_lines(Path(spec.path).read_text(), templates, tuple(ROWS), benches)


def designer_lines(spec_text: str, templates: list[str], rows, benches) -> int:
    """Lines of the templates, plus the lines of each row (`  - id: <row>` and its indented keys) and of each
    bench entry (`  <bench>:` and its indented keys) in the spec's text. A row or entry not found is an error,
    never a count of 0."""
    n = sum(t.count("\n") for t in templates)
    for pattern in [rf"^  - id: {re.escape(r)}\n(?:    .*\n)+" for r in rows] + \
                   [rf"^  {re.escape(b)}:.*\n(?:    .*\n)*" for b in benches]:
        found = re.findall(pattern, spec_text, re.M)
        if len(found) != 1:
            raise ValueError(f"{len(found)} spec entries match {pattern!r}: cannot count the designer's lines")
        n += found[0].count("\n")
    return n


def _points(out: dict) -> str:
    """'leakage over N corners, TLP over M; ' from nazap's runs per bench, or (a measurement saved without them)
    from the results CACE wrote; '' when neither has them."""
    runs = out["nazap"].get("runs") or {v: f[2] for v, f in out["cace_pdk_lib"]["figures"].items()}
    if not all(runs.get(v) for v in ROWS.values()):
        return ""
    return f"leakage over {runs['i_leak_A']} corners, TLP over {runs['v_clamp_V']}; "


def markdown(out: dict) -> list[str]:
    """Section 9 of docs/benchmarks.md."""
    n, c1, c2 = out["nazap"], out["cace_pdk_lib"], out["cace_nazap_lib"]
    cace_install = "—" if out.get("cace_install_s") is None else f"{out['cace_install_s']:.0f}"
    lines = [f"## 9. nazap and CACE {CACE_VERSION} side by side ({BLOCK}: {_points(out)}{out['jobs']} parallel "
             "ngspice processes each, one after the other)", "",
             "| | CACE, PDK .lib (as its users run it) | CACE, nazap's one-section libraries | nazap |",
             "|---|---|---|---|",
             f"| install into a fresh venv (s) | {cace_install} | — | {out['nazap_install_s']:.0f} |",
             f"| lines the designer writes (datasheet/spec and benches) | {c1['project_lines']} | "
             f"{c2['project_lines']} | {out['nazap_spec_lines']} |",
             f"| characterization wall time (s) | {c1['wall_s']:.1f} | {c2['wall_s']:.1f} | {n['wall_s']:.1f} |",
             f"| wall time / nazap's | {c1['wall_s'] / n['wall_s']:.1f} | {c2['wall_s'] / n['wall_s']:.1f} | 1 |"]
    for var, unit in (("i_leak_A", "A"), ("v_clamp_V", "V")):
        cells = []
        for r in (c1, c2, n):
            f = r["figures"].get(var)
            cells.append(f"{f[0]:.4g} … {f[1]:.4g} {unit} ({f[2]} results)" if f else "no result")
        lines.append(f"| {var}: min … max | " + " | ".join(cells) + " |")
    lines += ["", "CACE's exit codes: " + f"{c1['returncode']} (PDK .lib), {c2['returncode']} (nazap libraries). "
              "The figures differ where nazap's model layer corrects the PDK (the FET body network per finger moves "
              "the clamped voltage; README, Corners); with nazap's libraries CACE and nazap run the same decks."]
    return lines


if __name__ == "__main__":  # `python -m nazap.benchmark_cace`: measure and save section 9 alone
    print("\n".join(markdown(compare(int(os.environ["JOBS"]) if os.environ.get("JOBS") else None))))
