import pytest

from nutsa import bist

GOOD = ("bist case=clean failures=2 violations=1 unknown_outputs=0 enabled_cycles=400 words_tested=16 "
        "done_cycle=403 caught=0 fail_address=-1")


def test_result_line_read_whole():
    figures = bist.parse("clean", "check failed: clean: something\n" + GOOD + "\nbench.sv:200: $finish called\n")
    assert figures == {"failures": 2, "violations": 1, "unknown_outputs": 0, "enabled_cycles": 400,
                       "words_tested": 16, "done_cycle": 403, "caught": 0, "fail_address": -1}


def test_done_never_seen_is_a_figure():
    figures = bist.parse("clean", GOOD.replace("done_cycle=403", "done_cycle=-1"))
    assert figures["done_cycle"] == -1


@pytest.mark.parametrize("text", [
    "",
    "watchdog: done not seen 300 cycles after reset\n",
    GOOD.replace("failures=2", "failures=x"),
    GOOD.replace(" words_tested=16", ""),
    GOOD.replace(" caught=0", ""),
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


def test_every_fault_case_names_a_known_type_and_its_bench_fault():
    kinds = {"stuck", "transition", "coupling_inter", "coupling_intra", "decoder", "destructive_read",
             "deceptive_read", "masked_write"}
    faults = {"transition", "coupling", "decoder_also", "decoder_moved", "destructive_read", "deceptive_read",
              "masked_write"}
    cases = bist.fault_cases()
    assert {kind for _, kind, _, _ in cases} == kinds
    for name, kind, settings, reason in cases:
        assert kind == "stuck" or settings["fault"] in faults
        assert ("listed_miss" in settings) == (reason is not None)


def test_zero_delay_case_passes_a_bare_plusarg(tmp_path, monkeypatch):
    seen = []

    def run(command, **_):
        seen.append(command)
        return type("Result", (), {"returncode": 0, "stdout": GOOD.replace("case=clean", "case=zero_delay"),
                                   "stderr": ""})()

    monkeypatch.setattr(bist.subprocess, "run", run)
    bist.run_case(tmp_path, tmp_path / "bist.vvp", "zero_delay", bist.CASES["zero_delay"], {"t_hold": 0.15})
    assert "+nutsa_zero_delay" in seen[0] and "+t_hold=0.15" in seen[0]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bist")
    return folder, bist.compile_bench(folder)


@pytest.mark.parametrize("name", ["clean", "zero_delay"])
def test_fault_free_bist_passes_on_the_default_model(bench, name):
    folder, image = bench
    result = bist.run_case(folder, image, name, bist.CASES[name], {})
    assert result["failures"] == 0 and result["caught"] == 0
    assert result["enabled_cycles"] == 400 and result["done_cycle"] == 403


def test_every_fault_is_caught_but_the_listed_misses(bench):
    folder, image = bench
    for name, _, settings, reason in bist.fault_cases():
        result = bist.run_case(folder, image, name, settings, {})
        assert result["failures"] == 0, name
        assert result["caught"] == (reason is None), name
