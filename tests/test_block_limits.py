"""The routed block's limits and clock latency at each timed corner (flow/block_timing.py): OpenSTA's
report_check_types -violators (max slew, capacitance, fanout: the SDC's design limits of
spec/nimble_tail.toml [block] and the Liberty files' pin limits) and report_clock_latency (the rising
edge at the kit flip-flops' CLK and at our flip-flops' CK: the hold race of CMOS logic launching into
STSCL flip-flops, docs in the README's routed-block section). One violation at one corner while the
others have none is that corner's row alone; output cut short or garbled is an error.
tests/cases/opensta/block_typ_1p20V_25C.txt: block_timing.script's OpenSTA output on the routed block at
typical 1.20 V 25 C (make block), as written to build/block/timing/typ_1p20V_25C.log (committed as .txt:
git ignores *.log).
  PYTHONPATH=.:tests build/venv/bin/python -m pytest tests/test_block_limits.py -q
"""
import os
import re

import pytest

from flow import block_timing as bt
from flow.orfs_run import FlowError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "opensta")


def logged():
    with open(os.path.join(CASES, "block_typ_1p20V_25C.txt")) as f:
        return f.read()


def limits_section(rows_by_kind):
    """A report_check_types -violators section as OpenSTA prints it: {kind: [(pin, limit, value)]}."""
    out = [bt.LIMITS_BEGIN]
    for kind, rows in rows_by_kind.items():
        out += [kind, "", "Pin                                    Limit     Cap   Slack",
                "------------------------------------------------------------"]
        out += [f"{pin:38s} {lim:6.2f} {val:7.2f} {lim - val:7.2f} (VIOLATED)\n" for pin, lim, val in rows]
    return "\n".join(out + [bt.LIMITS_END, ""])


def with_limits(text, rows_by_kind):
    start, end = text.index(bt.LIMITS_BEGIN), text.index(bt.LIMITS_END) + len(bt.LIMITS_END) + 1
    return text[:start] + limits_section(rows_by_kind) + text[end:]


def test_the_logged_run_reads():
    text = logged()
    assert bt.read_slacks(text)[0] == 0.0
    assert bt.read_limits(text) == {"max slew": [], "max capacitance": ["VBN", "u_bias/VBN"], "max fanout": []}
    cmos, stscl = bt.read_latency(text)
    assert 0 < cmos < 1 < 500 < stscl           # ns: the kit flip-flops' CLK, our flip-flops' CK


@pytest.mark.parametrize("kind", bt.LIMIT_KINDS)
def test_one_violation_of_one_kind_at_one_corner_is_that_corners_row_alone(kind):
    clean = bt.read_limits(with_limits(logged(), {}))
    one = bt.read_limits(with_limits(logged(), {kind: [("u_c0_buf/Z", 100.0, 100.01)]}))
    assert one[kind] == ["u_c0_buf/Z"] and all(not v for k, v in one.items() if k != kind)
    slacks = {"a": (0.0, 0.0), "b": (0.0, 0.0), "c": (0.0, 0.0)}
    assert bt.problems(slacks, {"a": clean, "b": clean, "c": clean}) == []
    got = bt.problems(slacks, {"a": clean, "b": one, "c": clean})
    assert [f for f, _ in got] == ["limits b"] and f"{kind} at u_c0_buf/Z" in got[0][1]


LIMITS_GARBLED = {  # case: (edit of the logged output, what the error names)
    "no begin marker": (lambda t: t.replace(bt.LIMITS_BEGIN + "\n", ""), "'limits_begin' / 'limits_end' section"),
    "cut before the end marker": (lambda t: t[:t.index(bt.LIMITS_END)], "'limits_begin' / 'limits_end' section"),
    "a violation under no heading": (lambda t: t.replace("max capacitance\n", "", 1), "under no limit heading"),
}


@pytest.mark.parametrize("case", list(LIMITS_GARBLED))
def test_garbled_limits_are_an_error(case):
    edit, what = LIMITS_GARBLED[case]
    with pytest.raises(FlowError, match=re.escape(what)):
        bt.read_limits(edit(logged()))


LATENCY_GARBLED = {
    "no latency section": (lambda t: t.replace(bt.LATENCY_BEGIN + "\n", ""), "'latency_begin' / 'latency_end' section"),
    "no latency line": (lambda t: re.sub(r"(?m)^.* latency$", "", t), "no 'min max latency' line"),
    "latency not a number": (lambda t: re.sub(r"(?m)^(\s*)\S+(\s+\S+ latency)$", r"\1x.y\2", t), "no 'min max latency' line"),
}


@pytest.mark.parametrize("case", list(LATENCY_GARBLED))
def test_garbled_latency_is_an_error(case):
    edit, what = LATENCY_GARBLED[case]
    with pytest.raises(FlowError, match=re.escape(what)):
        bt.read_latency(edit(logged()))


def test_a_clock_that_reaches_no_rising_edge_pin_has_no_latency():
    text = logged()
    start, end = text.index(bt.LATENCY_BEGIN), text.index(bt.LATENCY_END)
    assert bt.read_latency(text[:start] + bt.LATENCY_BEGIN + "\nClock vclk\n" + text[end:]) is None


def test_the_script_asks_for_both_sections():
    from flow import orfs_run
    text = bt.script(orfs_run.Design("t", "config.mk", "/nowhere"), "ours.lib", "kit.lib")
    for line in ("report_check_types -max_slew -max_capacitance -max_fanout -violators", "report_clock_latency",
                 f'puts "{bt.LIMITS_BEGIN}"', f'puts "{bt.LATENCY_END}"'):
        assert line in text, line
