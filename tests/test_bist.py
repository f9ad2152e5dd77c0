import pytest

from nutsa import bist

GOOD = ("bist case=clean failures=2 violations=1 unknown_outputs=0 enabled_cycles=224 words_tested=16 "
        "done_cycle=226")


def test_result_line_read_whole():
    figures = bist.parse("clean", "check failed: clean: something\n" + GOOD + "\nbench.sv:200: $finish called\n")
    assert figures == {"failures": 2, "violations": 1, "unknown_outputs": 0, "enabled_cycles": 224,
                       "words_tested": 16, "done_cycle": 226}


def test_done_never_seen_is_a_figure():
    figures = bist.parse("clean", GOOD.replace("done_cycle=226", "done_cycle=-1"))
    assert figures["done_cycle"] == -1


@pytest.mark.parametrize("text", [
    "",
    "watchdog: done not seen 300 cycles after reset\n",
    GOOD.replace("failures=2", "failures=x"),
    GOOD.replace(" words_tested=16", ""),
    GOOD + " extra=1",
    GOOD.replace("case=clean", "case=reset"),
    GOOD + "\n" + GOOD,
    GOOD[:40],
])
def test_missing_or_garbled_result_fails(text):
    with pytest.raises(bist.BenchError):
        bist.parse("clean", text)


def test_watchdog_without_result_says_so():
    with pytest.raises(bist.BenchError, match="watchdog"):
        bist.parse("clean", "watchdog: done not seen 300 cycles after reset\n")
