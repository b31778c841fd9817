import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from logic import LogicError, compile_bench, simulate

NAMES = ["words", "counted", "closed_by_count", "divider_edges", "open_ps", "close_after_first_edge_ui",
         "close_before_release_ps", "reset_after_close_ps", "divider_running"]
# the burst that read_gate_tb sends, 16'ha5c3, bit 0 first
BURST_WORDS = [0xC3, 0xA5]
UI_PS = 125.0
DEADLINE_PS = 22 * UI_PS


def gate_figures(text):
    """The figures of one read_gate_tb run, each printed exactly once as a number."""
    values = {}
    for name in NAMES:
        found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(r"-?[0-9]+(\.[0-9]+)?", found[0]):
            raise LogicError(f"read_gate_tb gave no single figure {name}")
        values[name] = float(found[0])
    words = {int(k): int(v, 16) for k, v in re.findall(r"^word (\d) = ([0-9a-f]{2})$", text, re.MULTILINE)}
    if sorted(words) != list(range(min(int(values["words"]), 4))):
        raise LogicError("read_gate_tb's words disagree with its word count")
    values["received"] = [words[k] for k in sorted(words)]
    return values


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("read_gate"), "read_gate_tb",
                         ["ser8to4.sv", "read_gate.sv", "des4to8.sv", "rx_fifo.sv"])


def run(bench, toggles, missing, lead_ui, line_ps):
    text = simulate(bench, [f"+toggles={toggles}", f"+missing={missing}", f"+lead_ui={lead_ui}",
                            f"+line_ps={line_ps}"])
    return gate_figures(text), text


# The count closes the gate on the burst's 18th edge, 4 UI before the release, so six toggles after
# the release pass neither the count nor the divider. At 700 ps of line the last word is written
# after the gate has closed.
@pytest.mark.parametrize("lead_ui,line_ps", [(2.5, 300), (1.5, 700), (3.5, 100)])
def test_toggles_after_release_add_no_word(bench, lead_ui, line_ps):
    values, text = run(bench, 6, 0, lead_ui, line_ps)
    assert values["words"] == 2, text
    assert values["received"] == BURST_WORDS
    assert values["counted"] == 1 and values["closed_by_count"] == 1
    assert values["divider_edges"] == 18
    assert values["close_after_first_edge_ui"] == 17.0
    assert values["close_before_release_ps"] == 4 * UI_PS
    assert values["reset_after_close_ps"] > line_ps
    assert values["divider_running"] == 0


# Short of its last edge, the count never ends. The deadline closes the gate 22 UI after the
# opening, before the release, on the high strobe, which gives the divider its last edge, so the
# words arrive and only the count fails the point. The divider is then reset within three cycles.
def test_burst_short_of_an_edge_closes_on_the_deadline(bench):
    values, text = run(bench, 6, 1, 2.5, 300)
    assert values["counted"] == 0, text
    assert values["closed_by_count"] == 0
    assert values["open_ps"] == DEADLINE_PS
    assert values["close_after_first_edge_ui"] == 19.5
    assert values["close_before_release_ps"] == 1.5 * UI_PS
    assert 0 < values["reset_after_close_ps"] <= 3000
    assert values["divider_running"] == 0


# opened 6.5 UI ahead of the first edge, the deadline cuts the burst's last two edges
def test_early_opening_loses_the_burst_end(bench):
    values, text = run(bench, 6, 0, 6.5, 300)
    assert values["counted"] == 0, text
    assert values["divider_edges"] == 16
    assert values["words"] == 1


def test_missing_argument_gives_no_figures(bench):
    text = simulate(bench, ["+toggles=6", "+missing=0", "+lead_ui=2.5"])
    assert "case arguments missing" in text
    with pytest.raises(LogicError):
        gate_figures(text)


def test_garbled_figures_fail(bench):
    _, text = run(bench, 6, 0, 2.5, 300)
    with pytest.raises(LogicError):
        gate_figures(text.replace("words = 2", "words = two"))
    with pytest.raises(LogicError):
        gate_figures(text.replace("counted = 1\n", ""))
    with pytest.raises(LogicError):
        gate_figures(text.replace("word 1 = a5\n", ""))
    with pytest.raises(LogicError):
        gate_figures(text + "words = 3\n")
