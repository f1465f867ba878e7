"""KLayout's DRC deck (the PDK's sky130A_mr.drc) as the sign-off's second opinion on a layout's GDS.

Its report counts only when it is whole: the XML closes, it names the top cell it was asked for, it holds every
rule category the deck's enabled sections define (read from the deck itself, `deck_categories`), and each error
item names one of them. Anything else (an empty file, a report cut short, a run that skipped a section) fails,
naming the report: an unread report is never zero errors.
"""
from __future__ import annotations

import re
import shutil
import xml.etree.ElementTree as ET
from pathlib import Path

from . import pdk
from .errors import NazapError
from .run import run

# the deck's switches (-rd name=value) the sign-off runs it with, and the sections they must turn on
DECK_SWITCHES = {"feol": "1", "beol": "1", "offgrid": "1"}
REQUIRED_SECTIONS = ("FEOL", "BEOL", "OFFGRID")

_OUTPUT = re.compile(r"\.output\(\s*([\"'])(.+?)\1")
_OPENS_BLOCK = re.compile(r"^(def|class|module|begin|case|while|until|for)\b|\bdo(\s*\|[^|]*\|)?\s*$")


def _condition(text: str, switches: dict[str, str], consts: dict[str, bool]) -> bool | None:
    """The truth of an `if` condition of the deck: `$sw == "v" || ...` against the switches, `$sw` (given or
    not), a constant the deck set (`FEOL`), or an assignment from one (`backend_flow = AL`); None when the
    condition is none of these (its branch may hold no rule category)."""
    text = text.strip()
    terms = [t.strip() for t in text.split("||")]
    compared = [re.fullmatch(r"\$(\w+)\s*==\s*([\"'])(.*)\2", t) for t in terms]
    if all(compared):
        return any(switches.get(m.group(1)) == m.group(3) for m in compared)
    if re.fullmatch(r"\$\w+", text):
        return text[1:] in switches
    assigned = re.fullmatch(r"(\w+)\s*=\s*(\w+)", text)
    if assigned:
        value = consts.get(assigned.group(2))
        if value is not None:
            consts[assigned.group(1)] = value
        return value
    return consts.get(text)


def deck_categories(deck_text: str, switches: dict[str, str]) -> tuple[set[str], dict[str, bool]]:
    """The rule categories a KLayout DRC deck writes into its report when run with these switches (the names of
    its `.output(...)` calls in the branches the switches enable), and the deck's constants as set (FEOL, ...).

    Reads the deck's own `if`/`else`/`end` structure and its `NAME = true|false` lines. Raises NazapError when a
    category lies under a condition it cannot evaluate or is not named by a string, or when the blocks do not
    close: then the set would be a guess."""
    consts: dict[str, bool] = {"true": True, "false": False}
    stack: list[list] = []  # [truth of the branch now open (None: unknown), truth of the condition, deck line]
    names: set[str] = set()
    for number, raw in enumerate(deck_text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        truths = [f[0] for f in stack]
        active = False if False in truths else None if None in truths else True
        head = re.match(r"(if|unless|elsif|else|end)\b\s*(.*?)\s*(#[^{].*)?$", line)
        word = head.group(1) if head else ""
        if word in ("if", "unless"):
            truth = _condition(head.group(2), switches, consts)
            if word == "unless" and truth is not None:
                truth = not truth
            stack.append([truth, truth, number])
        elif word == "elsif":
            raise NazapError(f"KLayout DRC deck line {number}: elsif is not read (the deck's categories would be "
                             f"a guess)")
        elif word == "else":
            if not stack:
                raise NazapError(f"KLayout DRC deck line {number}: else outside a block")
            stack[-1][0] = None if stack[-1][1] is None else not stack[-1][1]
        elif word == "end":
            if not stack:
                raise NazapError(f"KLayout DRC deck line {number}: end without a block")
            stack.pop()
        elif _OPENS_BLOCK.search(line):
            stack.append([True, True, number])
        else:
            setting = re.fullmatch(r"([A-Z_]+)\s*=\s*(true|false)\b.*", line)
            if setting and active:
                consts[setting.group(1)] = setting.group(2) == "true"
            outputs = [name for _, name in _OUTPUT.findall(line)]
            if line.count(".output(") != len(outputs) and active is not False:
                raise NazapError(f"KLayout DRC deck line {number}: a category whose name is not written out")
            for name in outputs:
                if active is None:
                    raise NazapError(f"KLayout DRC deck line {number}: category {name} lies under a condition "
                                     f"nazap cannot evaluate")
                if active:
                    names.add(name)
    if stack:
        raise NazapError(f"KLayout DRC deck: the block opened at line {stack[-1][2]} never ends")
    return names, {k: v for k, v in consts.items() if k not in ("true", "false")}


def expected_categories(deck: Path, switches: dict[str, str] = DECK_SWITCHES) -> set[str]:
    """The categories the sign-off's run of the deck must report (`deck_categories`); raises NazapError when the
    switches leave one of REQUIRED_SECTIONS off or the deck defines no category."""
    names, consts = deck_categories(deck.read_text(errors="replace"), switches)
    off = [s for s in REQUIRED_SECTIONS if not consts.get(s)]
    if off:
        raise NazapError(f"KLayout DRC deck {deck}: the switches {switches} leave {', '.join(off)} off")
    if not names:
        raise NazapError(f"KLayout DRC deck {deck} defines no rule category")
    return names


def _category_names(node: ET.Element, prefix: str = "") -> list[str]:
    """The names of the categories under a <categories> element, sub-categories as parent.child."""
    out = []
    for cat in node.findall("category"):
        name = prefix + (cat.findtext("name") or "").strip()
        out.append(name)
        sub = cat.find("categories")
        if sub is not None:
            out += _category_names(sub, name + ".")
    return out


def parse_lyrdb(text: str, report: Path | str, top: str, expected: set[str]):
    """Read a KLayout DRC report (.lyrdb); returns the DrcResult: the number of error items and the items per
    rule category. Raises NazapError naming the report when it is empty or not whole XML, is not a report
    database, names another top cell, lacks a category of `expected` or its item list, or holds an item
    whose category it does not define."""
    from .signoff import DrcResult
    if not text.strip():
        raise NazapError(f"KLayout DRC report {report} is empty")
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise NazapError(f"KLayout DRC report {report} is unreadable (not whole XML: {e})") from None
    if root.tag != "report-database":
        raise NazapError(f"KLayout DRC report {report} is no report database (root <{root.tag}>)")
    cell = (root.findtext("top-cell") or "").strip()
    if cell != top:
        raise NazapError(f"KLayout DRC report {report} is of top cell {cell or '(none)'}, not {top}")
    cats, items = root.find("categories"), root.find("items")
    if cats is None or items is None:
        raise NazapError(f"KLayout DRC report {report} is incomplete: no "
                         f"{'<categories>' if cats is None else '<items>'} list")
    defined = set(_category_names(cats))
    missing = sorted(expected - defined)
    if missing:
        raise NazapError(f"KLayout DRC report {report} is incomplete: {len(missing)} of the deck's {len(expected)} "
                         f"rule categories are missing ({', '.join(missing[:5])}{', ...' if len(missing) > 5 else ''})")
    rules: dict[str, int] = {}
    for item in items.findall("item"):
        cat = (item.findtext("category") or "").strip().strip("'")
        if cat not in defined:
            raise NazapError(f"KLayout DRC report {report}: an item names category '{cat}', which the report "
                             f"does not define")
        rules[cat] = rules.get(cat, 0) + 1
    return DrcResult(sum(rules.values()), rules)


def run_klayout_drc(folder: Path, top: str):
    """KLayout's sky130A_mr.drc (feol, beol, offgrid) on <folder>/<top>.gds; returns the DrcResult of its report
    (`parse_lyrdb`). A missing KLayout or deck, a failed run or an unread report raises NazapError (sign-off
    without the second opinion is asked for with --no-klayout)."""
    if shutil.which("klayout") is None:
        raise NazapError("KLayout DRC: klayout is not on PATH (or sign off with --no-klayout)")
    deck = pdk.klayout_drc_deck()
    if not deck.is_file():
        raise NazapError(f"KLayout DRC: the PDK's deck is missing: {deck}")
    expected = expected_categories(deck)
    report = folder / f"{top}.lyrdb"
    report.unlink(missing_ok=True)  # a report left by an earlier run is never read as this one's
    switches = [a for k, v in DECK_SWITCHES.items() for a in ("-rd", f"{k}={v}")]
    done = run(["klayout", "-b", "-rd", f"input={folder / (top + '.gds')}", "-rd", f"top_cell={top}",
                "-rd", f"report={report}", *switches, "-r", str(deck)], folder, folder / "klayout_drc.log", 900)
    if done.returncode != 0 or not report.is_file():
        raise NazapError(f"KLayout DRC failed (log {folder / 'klayout_drc.log'}):\n{done.tail(10)}")
    return parse_lyrdb(report.read_text(errors="replace"), report, top, expected)
