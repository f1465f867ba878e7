"""Issue 37's case, read where it lies (../shared/cases/c-stale-datasheet/): rows the committed datasheets must show,
with the limit the spec holds now and the verdict the kit's own check gave in `make test` (the short form).

A committed datasheet covers every corner, a superset of the short form's: a row the short form failed fails there
too, at a worst figure no better than the short form's; a reported row is reported; a row the short form passed
shows a pass, except one the case says passed "at the short-form corners", which the other corners may fail (it is
judged all the same: pass or FAIL, never reported or without a result). The whole check, every row of every spec,
is tests/unit/test_committed_datasheets.py."""
import csv
import re

from nazap.datasheet import verify
from nazap.blocks import load_block
from tests.conftest import shared_case

CASE = "c-stale-datasheet"


def _expected():
    with open(shared_case(CASE) / "expected_rows.tsv", newline="") as fh:
        return list(csv.DictReader(fh, delimiter="\t"))


def _first_figure(text: str, unit: str) -> float | None:
    """The first figure the case's text quotes in the row's unit ('3.788 V sch at ...' -> 3.788)."""
    for number, u in re.findall(r"(-?[\d.,]+) (\S+)", text):
        v = verify.parse_figure(f"{number} {u.rstrip(',')}", unit)
        if v is not None:
            return v
    return None


def case_problems(rows: list[dict], datasheets: dict[str, str]) -> list[str]:
    """What the committed datasheets (block -> text) show against the case's rows: empty when every row is there
    with the case's limit and a verdict that the short form's implies."""
    out = []
    for e in rows:
        block, row_id, limit, kit = e["block"], e["row"], e["limit_now"], e["kit_check_in_make_test"]
        spec = load_block(block)
        cols, table = verify.results_table(datasheets[block])
        cells = next((r for r in table if r.get("row") == row_id), None)
        where = f"{block}.{row_id}"
        if cells is None:
            out.append(f"{where}: not in datasheets/{block}.md")
            continue
        if cells.get("limit") != limit:
            out.append(f"{where}: limit '{cells.get('limit')}', the spec holds '{limit}'")
        views = ["schematic"] + (["extracted"] if "ext result" in cols else [])
        word = kit.split()[0]
        for view in views:
            lo_col, hi_col, verdict_col = verify.VIEW_COLUMNS[view]
            verdict = cells.get(verdict_col, "").strip("*")
            if word == "FAIL":
                if view == "extracted" and " ext" not in kit and "µm²" not in kit:
                    continue  # the case quotes the schematic's failure alone
                if not verdict.startswith("FAIL"):
                    out.append(f"{where} ({view}): '{verdict}', the short form failed it ({kit})")
                    continue
                row = spec.row(row_id)
                quoted = _first_figure(kit, row.unit)
                worst = verify.parse_figure(cells.get(hi_col if row.max is not None else lo_col, ""), row.unit)
                if quoted is not None and view == "schematic" and worst is not None:
                    better = worst < quoted * (1 - verify.ROUNDING) if row.max is not None else \
                        worst > quoted * (1 + verify.ROUNDING)
                    if better:
                        out.append(f"{where} ({view}): worst {cells.get(hi_col if row.max is not None else lo_col)}"
                                   f" over all corners is better than the short form's {quoted:g}")
            elif word == "PASS" and "short-form corners" in kit:
                # passed at the short form's corners only: the other corners may pass or fail it, but it holds a
                # limit, so it is judged (never merely reported) and measured (a NO RESULT is no verdict)
                if not (verdict == "pass" or verdict.startswith("FAIL")):
                    out.append(f"{where} ({view}): '{verdict}', a limit row the short form passed ({kit})")
            elif word == "PASS":
                if verdict != "pass":
                    out.append(f"{where} ({view}): '{verdict}', the short form passed it ({kit})")
            elif word == "reported":
                if verdict != "reported":
                    out.append(f"{where} ({view}): '{verdict}', a reported row")
            else:
                out.append(f"{where}: the case's verdict '{kit}' is not read here")
    return out


def _committed() -> dict[str, str]:
    return {p.stem: p.read_text() for p in (verify.pdk.ROOT / "datasheets").glob("*.md")}


def test_case_rows_are_in_the_committed_datasheets_as_the_spec_and_the_check_give_them():
    rows = _expected()
    assert len(rows) >= 8
    problems = case_problems(rows, _committed())
    assert not problems, "\n".join(problems)


def test_the_case_fails_on_a_datasheet_older_than_its_spec():
    """The case can fail: each of its rows planted stale in the committed text (its row removed, its limit the old
    one, its verdict flipped) is refused."""
    rows = _expected()
    for e in rows:
        texts = _committed()
        text = texts[e["block"]]
        line = next(ln for ln in text.splitlines() if ln.startswith(f"| {e['row']} | "))
        word = e["kit_check_in_make_test"].split()[0]
        kit = e["kit_check_in_make_test"]
        if word == "PASS" and "short-form corners" in kit:
            flipped = re.sub(r"\*\*(pass|FAIL[^*]*)\*\*", "**reported**", line)
        elif word == "PASS":
            flipped = line.replace("**pass**", "**FAIL**")
        elif word == "FAIL":
            flipped = re.sub(r"\*\*FAIL[^*]*\*\*", "**pass**", line)
        else:
            flipped = line.replace("**reported**", "**pass**")
        for bad_line in ("", line.replace(f"| {e['limit_now']} |", "| ≤ 1 |", 1), flipped):
            assert bad_line != line
            texts[e["block"]] = text.replace(line, bad_line)
            assert case_problems([e], texts), (e["block"], e["row"], bad_line[:80])
