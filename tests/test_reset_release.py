import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
sys.path.insert(0, str(ROOT / "flow"))

import reset_release  # noqa: E402


def trace(name):
    return reset_release.trace((CASES / name).read_text())


# FLOPS OF A NETLIST
def test_flops_keep_escaped_names():
    names = reset_release.flops((CASES / "netlist_flops.v").read_text())
    assert names == ["\\state[1]$_DFF_PN0_ ", "_423_"]


def test_netlist_without_flops_fails():
    with pytest.raises(reset_release.TraceError):
        reset_release.flops((CASES / "netlist_no_flops.v").read_text())


# TRACES
def test_state_flop_released_late_runs_one_cycle_behind():
    assert reset_release.classify(trace("reset_reference.out"), trace("reset_late_state.out")) == "late"


def test_reference_against_itself():
    reference = trace("reset_reference.out")
    assert reset_release.classify(reference, reference) == "same"


def test_one_cycle_ahead_is_not_late():
    reference = trace("reset_reference.out")
    ahead = reference[1:] + reference[-1:]
    assert reset_release.classify(reference, ahead) == "broken"


def test_late_state_is_not_the_reference():
    late = trace("reset_late_state.out")
    assert reset_release.classify(late, trace("reset_reference.out")) == "broken"


def test_changed_code_is_broken():
    reference = trace("reset_reference.out")
    changed = reference[:60] + [line[:-2] + "7f" for line in reference[60:]]
    assert reset_release.classify(reference, changed) == "broken"


# MISSING AND GARBLED TRACES
@pytest.mark.parametrize("name", ["reset_unknown.out", "reset_short.out"])
def test_garbled_trace_fails(name):
    with pytest.raises(reset_release.TraceError):
        trace(name)


def test_empty_trace_fails():
    with pytest.raises(reset_release.TraceError):
        reset_release.trace("")
