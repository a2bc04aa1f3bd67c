# ==============================================================================
# test_decimator.py            parsing and stimuli of the decimator benches
# ==============================================================================

import numpy as np
import pytest

from flow import decimator_flow as flow
from model import sinc3
from tb import decimator_bench as bench


# ------------------------------------------------------------------------------
# decimator_bench
# ------------------------------------------------------------------------------

def test_summary_is_read():
    text = "word 3: 5, expected 6\nsummary checked=32 received=32 failures=1 unknown_outputs=0\n"
    assert bench.parse_summary(text) == (32, 32, 1, 0)


def test_missing_summary_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_summary("FATAL: tb/sinc3_tb.sv:90: cannot open stimulus\n")


def test_garbled_summary_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_summary("summary checked=32 received=32 failures=x unknown_outputs=0\n")


def test_second_summary_fails():
    line = "summary checked=4 received=4 failures=0 unknown_outputs=0\n"
    with pytest.raises(bench.BenchError):
        bench.parse_summary(line + line)


def test_loop_bits_follow_the_sine():
    bits = bench.loop_bits(bench.LONG)
    assert np.isin(bits, (0, 1)).all()
    assert np.array_equal(bits, bench.loop_bits(bench.LONG))
    volts = [sinc3.to_volts(word) / sinc3.VREF for word in sinc3.words(bits)[2:]]
    assert max(volts) == pytest.approx(bench.SINE_AMPLITUDE, abs=0.1)
    assert min(volts) == pytest.approx(-bench.SINE_AMPLITUDE, abs=0.1)


def test_mid_reset_restarts_the_words():
    stimulus, words = bench.cases()["mid_reset"]
    assert list(words[-4:]) == [357_760, 1_755_776, 2_097_152, 2_097_152]
    assert stimulus.count(bench.RESET) == bench.RESET_ENTRIES + bench.MID_RESET_ENTRIES


# ------------------------------------------------------------------------------
# decimator_flow
# ------------------------------------------------------------------------------

SLACK_REPORT = """\
worst slack max 909.231
worst slack min 0.104
antenna_nets = 0
logic_cells = 512
"""


def test_slack_is_read():
    assert flow.parse_slack(SLACK_REPORT, "max") == pytest.approx(909.231)
    assert flow.parse_slack(SLACK_REPORT, "min") == pytest.approx(0.104)


def test_missing_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slack("worst slack max 1.0\n", "min")


def test_unreadable_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slack("worst slack min INF\n", "min")


def test_counts_are_read():
    assert flow.parse_count(SLACK_REPORT, "antenna_nets") == 0
    assert flow.parse_count(SLACK_REPORT, "logic_cells") == 512
    with pytest.raises(flow.FlowError):
        flow.parse_count(SLACK_REPORT, "shorts")


def test_drc_markers_are_counted():
    report = (
        "violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
        "violation type: EOL\n    srcs: net3\n    bbox = ( 5, 6 ) - ( 7, 8 ) on Layer met2\n"
    )
    assert flow.count_drc(report) == 2
    assert flow.count_drc("") == 0
