"""Drivers that read a tool's output fail when that output is missing, cut short or garbled: never a
pass, a zero or a silent skip (issue 29). Each case starts from a real run's files, trimmed
(tests/cases/: where each comes from is said at its fixture), garbles one thing and expects the
driver's error to name it.
  PYTHONPATH=. build/venv/bin/python -m pytest tests/test_garbled_inputs.py -q
"""
import os
import shutil

import pytest

from verify import drc
from verify.tools import ToolError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

# --- the kit DRC (verify/drc.py read_run)
# tests/cases/drc_run/: a kit run_drc.py run (full: main and maximal decks) on a cell T holding one
# Metal1 box 0.10 um wide (one M1.a violation), trimmed: the report keeps its M1.a and M1.b
# categories and its one item, the deck logs their first and last lines, kit_drc.log its
# run, error and verdict lines (each file committed as <name>.txt: git ignores *.log and *.lyrdb; the
# machine's paths written as $PDK_ROOT/... or relative to the run folder).
DRC_RUN = os.path.join(CASES, "drc_run")
PASSED = "17-Dec-2026 22:43:51 | INFO    | ✅ --- KLayout DRC Check Passed: No DRC violations detected in the layout. --- ✅\n"


def drc_copy(tmp_path):
    """The fixture as the kit writes its run folder (the files are committed as <name>.txt: git ignores
    *.log and *.lyrdb)."""
    run = tmp_path / "drc"
    run.mkdir(parents=True)
    for name in os.listdir(DRC_RUN):
        shutil.copy(os.path.join(DRC_RUN, name), run / name[:-len(".txt")])
    return run


def edit(path, old, new):
    text = path.read_text()
    assert old in text, (path, old)
    path.write_text(text.replace(old, new, 1))


def clean_copy(tmp_path):
    """The same run as the kit writes it for a clean layout: no item, the passed verdict."""
    run = drc_copy(tmp_path)
    report = run / "T_full.lyrdb"
    text = report.read_text()
    report.write_text(text[:text.index("<items>")] + "<items>\n </items>\n</report-database>\n")
    log = run / "kit_drc.log"
    log.write_text("".join(l for l in log.read_text().splitlines(True) if "| ERROR" not in l) + PASSED)
    return run


def test_the_kit_drc_run_as_written_reads(tmp_path):
    assert dict(drc.read_run(str(drc_copy(tmp_path)), 1).counts) == {"M1.a": 1}


def test_a_clean_kit_drc_run_reads_clean(tmp_path):
    assert drc.read_run(clean_copy(tmp_path), 0).total == 0


def _missing_report(run):
    os.remove(run / "T_full.lyrdb")


def _two_reports(run):
    shutil.copy(run / "T_full.lyrdb", run / "U_full.lyrdb")


def _no_maximal_log(run):
    os.remove(run / "T_sg13g2_maximal.log")


def _main_deck_cut_short(run):
    edit(run / "T_main.log", "KLayout DRC run for tables 'main' completed", "Executing rule M1.b")


def _maximal_deck_cut_short(run):
    edit(run / "T_sg13g2_maximal.log", "KLayout DRC run for maximum ruleSet completed", "Executing rule NW.a")


def _report_truncated(run):
    text = (run / "T_full.lyrdb").read_text()
    (run / "T_full.lyrdb").write_text(text[:len(text) // 2])


def _report_lists_no_rule(run):
    text = (run / "T_full.lyrdb").read_text()
    start, end = text.index("<categories>"), text.index("</categories>\n <cells>")
    (run / "T_full.lyrdb").write_text(text[:start] + "<categories>\n " + text[end:])


def _kit_log_error(run):
    with open(run / "kit_drc.log", "a") as f:
        f.write("17-Dec-2026 22:43:51 | ERROR   | Error parsing 'T_maximal.lyrdb': no element found. Skipping.\n")


def _kit_log_without_verdict(run):
    log = run / "kit_drc.log"
    log.write_text("".join(l for l in log.read_text().splitlines(True) if "Check Failed" not in l))


def _kit_log_says_passed(run):
    log = run / "kit_drc.log"
    log.write_text("".join(l for l in log.read_text().splitlines(True) if "| ERROR" not in l) + PASSED)


GARBLED = {  # garble: (what the error must name, the exit code the run is read with)
    _missing_report: ("0 merged full reports", 1),
    _two_reports: ("2 merged full reports", 1),
    _no_maximal_log: ("sg13g2_maximal.log", 1),
    _main_deck_cut_short: ("T_main.log lacks its completion line", 1),
    _maximal_deck_cut_short: ("T_sg13g2_maximal.log lacks its completion line", 1),
    _report_truncated: ("does not parse", 1),
    _report_lists_no_rule: ("lists no rule", 1),
    _kit_log_error: ("Error parsing 'T_maximal.lyrdb'", 1),
    _kit_log_without_verdict: ("no verdict", 1),
    _kit_log_says_passed: ("says passed but its report holds 1", 1),
}


@pytest.mark.parametrize("garble", list(GARBLED), ids=lambda g: g.__name__.strip("_"))
def test_a_garbled_kit_drc_run_is_an_error(tmp_path, garble):
    run = drc_copy(tmp_path)
    garble(run)
    needed, code = GARBLED[garble]
    with pytest.raises(ToolError, match=None) as e:
        drc.read_run(str(run), code)
    assert needed in str(e.value), str(e.value)


@pytest.mark.parametrize("code", [0, 2, -11])
def test_an_exit_code_that_does_not_match_the_report_is_an_error(tmp_path, code):
    """Violations read with exit 0, a crash (2, signal 11): errors; a clean run read with exit 1 too."""
    with pytest.raises(ToolError, match=f"exit {code} with 1 violation"):
        drc.read_run(str(drc_copy(tmp_path / "v")), code)
    with pytest.raises(ToolError, match="exit 1 with 0 violation"):
        drc.read_run(clean_copy(tmp_path / "c"), 1)


# --- the kit LVS's verdict (verify/lvs.py verdict)
# tests/cases/kit_lvs/: the last lines of two kit run_lvs.py logs of stscl_and2_sfb1_u1 (deep mode):
# against its CDL (match.txt) and against that CDL with one device's W doubled (mismatch.txt); the
# machine's paths written relative to the run folder.
def lvs_log(name):
    with open(os.path.join(CASES, "kit_lvs", name)) as f:
        return f.read()


def test_the_kit_lvs_logs_as_written_read():
    from verify import lvs
    assert lvs.verdict(lvs_log("match.txt")) == (True, "Comparison mode: PASS (netlists match).")
    assert lvs.verdict(lvs_log("mismatch.txt"))[0] is False


NOT_A_MATCH = {  # a change to the match log that must not read as a match
    "the congratulation cut off": ("INFO : Congratulations! Netlists match.", "INFO : =="),
    "the deck's outcome unknown": ("Comparison mode: PASS (netlists match).",
                                   "Comparison mode: completed (no explicit PASS/FAIL signature found)"),
    "status FAIL": ("| Status           | PASS ", "| Status           | FAIL "),
    "one error counted": ("| Errors           | 0 ", "| Errors           | 1 "),
    "an error line": ("| INFO    | Important Summary", "| ERROR   | Important Summary"),
}


@pytest.mark.parametrize("case", list(NOT_A_MATCH))
def test_a_changed_match_log_is_not_a_match(case):
    from verify import lvs
    old, new = NOT_A_MATCH[case]
    text = lvs_log("match.txt")
    assert old in text
    assert lvs.verdict(text.replace(old, new, 1))[0] is False


@pytest.mark.parametrize("row", ["Outcome", "Status", "Errors"])
def test_a_summary_without_a_row_is_an_error(row):
    from verify import lvs
    text = "".join(l for l in lvs_log("match.txt").splitlines(True) if f"| {row} " not in l)
    with pytest.raises(ToolError, match=f"states no {row}"):
        lvs.verdict(text)
    with pytest.raises(ToolError, match="states no Outcome"):
        lvs.verdict("")


# --- our NW.b1 check's report (verify/nwb1.py count_items)
# tests/cases/nwb1_clean.lyrdb.txt: verify/nwb1.drc's report on stscl_and2_sfb1_u1 between taps (clean;
# the machine's paths written as $PDK_ROOT/... or relative to the repository).
def test_the_nwb1_report_as_written_reads_clean():
    from verify import nwb1
    assert nwb1.count_items(os.path.join(CASES, "nwb1_clean.lyrdb.txt")) == 0


NWB1_GARBLED = {
    "truncated": lambda t: t[:len(t) // 2],
    "no category": lambda t: t.replace(t[t.index("  <category>"):t.index(" </categories>")], ""),
    "no items section": lambda t: t.replace(" <items>\n </items>\n", ""),
    "empty": lambda t: "",
}


@pytest.mark.parametrize("case", list(NWB1_GARBLED))
def test_a_garbled_nwb1_report_is_an_error(tmp_path, case):
    from verify import nwb1
    with open(os.path.join(CASES, "nwb1_clean.lyrdb.txt")) as f:
        text = f.read()
    path = tmp_path / "t_nwb1.lyrdb"
    path.write_text(NWB1_GARBLED[case](text))
    with pytest.raises(nwb1.Nwb1Error, match="cannot parse|lists no"):
        nwb1.count_items(str(path))
