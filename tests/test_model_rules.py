import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ["legal", "address_setup", "cen_rise_setup", "cen_fall_hold", "wen_hold", "short_high", "short_low",
         "short_write", "legal_setup_read", "legal_setup_write", "masked_write", "mask_unknown", "mask_hold",
         "unknown_address"]
LINE = re.compile(r"^rules case=(\d+) violations=(\d+) q=(\S+) word3=(\S+) word5=(\S+) unknown_words=(\d+) "
                  r"q_after=(\S+)$", re.M)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("rules") / "rules.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(ROOT / "tests" / "model" / "rules_tb.sv"),
                    str(ROOT / "rtl" / "nutsa_model.sv")], check=True)
    return path


def run(image, name, *plusargs):
    output = subprocess.run(["vvp", "-n", str(image), f"+case={CASES.index(name)}", *plusargs], check=True,
                            capture_output=True, text=True).stdout
    found = LINE.findall(output)
    assert len(found) == 1, output
    number, violations, q, word3, word5, unknown, q_after = found[0]
    assert int(number) == CASES.index(name)
    return {"violations": int(violations), "q": q, "word3": word3, "word5": word5, "unknown": int(unknown),
            "q_after": float(q_after)}


def test_legal_read_at_the_published_hold(image):
    result = run(image, "legal")
    assert result["violations"] == 0
    assert result["q"] == "1234" and result["word3"] == "1234" and result["word5"] == "abcd"
    # the 14 words never written
    assert result["unknown"] == 14


def test_address_inside_setup_corrupts_every_word(image):
    result = run(image, "address_setup")
    assert result["violations"] == 1
    assert result["q"] == "xxxx" and result["unknown"] == 16


def test_enable_rising_inside_setup_corrupts_the_word(image):
    result = run(image, "cen_rise_setup")
    assert result["violations"] == 1
    assert result["word3"] == "xxxx" and result["word5"] == "abcd"


def test_enable_falling_inside_hold_corrupts_the_word(image):
    result = run(image, "cen_fall_hold")
    assert result["violations"] == 1
    assert result["word3"] == "xxxx" and result["word5"] == "abcd"


def test_write_enable_inside_hold_makes_q_unknown(image):
    result = run(image, "wen_hold")
    assert result["violations"] == 1
    assert result["q"] == "xxxx"


def test_short_high_phase_makes_q_unknown_once(image):
    result = run(image, "short_high")
    assert result["violations"] == 1
    assert result["q"] == "xxxx" and result["word3"] == "1234"


def test_short_low_phase_makes_q_unknown(image):
    result = run(image, "short_low")
    assert result["violations"] == 1
    assert result["q"] == "xxxx" and result["word3"] == "1234"


def test_short_high_phase_spoils_a_write(image):
    result = run(image, "short_write")
    assert result["violations"] == 1
    assert result["word3"] == "xxxx" and result["word5"] == "abcd"


def test_sense_enable_before_the_split_makes_q_unknown(image):
    # SAE 0.1 ns after the wordline's midpoint, before the cell current's effective start
    result = run(image, "legal", "+t_clk_wl=0.8", "+wl_start=0.15", "+t_clk_sae=0.9")
    assert result["violations"] == 1
    assert result["q"] == "xxxx" and result["word3"] == "1234"


def test_offset_opposing_a_small_split_makes_that_column_unknown(image):
    # a 10 mV split against offsets of 100 mV sigma: some columns read wrong, so their Q bits go unknown
    result = run(image, "legal", "+t_clk_wl=0.8", "+wl_start=0.0", "+t_clk_sae=0.9", "+i_cell=5", "+c_bl=50",
                 "+offset_sigma=100", "+offset_seed=3")
    assert result["violations"] == 1
    # a nibble with only some bits unknown prints as X
    assert "X" in result["q"] and result["q"] != "xxxx"


def test_read_at_exactly_the_published_setup_and_hold(image):
    # 10.0 - 9.9 falls just below 0.1 in binary, which the setup check must not count
    result = run(image, "legal_setup_read")
    assert result["violations"] == 0
    assert result["q"] == "abcd" and result["unknown"] == 14


def test_masked_write_at_exactly_the_published_setup_and_hold(image):
    result = run(image, "legal_setup_write")
    assert result["violations"] == 0
    assert result["word5"] == "ab5a" and result["q"] == "ab5a"


def test_masked_bits_keep_their_value(image):
    result = run(image, "masked_write")
    assert result["violations"] == 0
    assert result["word3"] == "1221" and result["q"] == "1221" and result["word5"] == "abcd"


def test_unknown_mask_bit_makes_its_bit_unknown(image):
    result = run(image, "mask_unknown")
    assert result["violations"] == 0
    assert result["word3"] == "432x" and result["word5"] == "abcd"


def test_mask_inside_hold_corrupts_the_word(image):
    result = run(image, "mask_hold")
    assert result["violations"] == 1
    assert result["word3"] == "xxxx" and result["word5"] == "abcd"


@pytest.mark.parametrize("name, word3, word5", [
    ("legal", "1234", "abcd"),
    ("legal_setup_write", "1234", "ab5a"),
    ("masked_write", "1221", "abcd"),
])
def test_zero_delay_takes_inputs_that_move_at_the_edge(image, name, word3, word5):
    result = run(image, name, "+nutsa_zero_delay", "+hold=0")
    assert result["violations"] == 0
    assert result["word3"] == word3 and result["word5"] == word5
    assert result["q_after"] == pytest.approx(0.1)


def test_zero_delay_ignores_a_short_high_phase(image):
    result = run(image, "short_high", "+nutsa_zero_delay")
    assert result["violations"] == 0
    assert result["q"] == "1234"


@pytest.mark.parametrize("plusargs", [(), ("+nutsa_zero_delay", "+hold=0")])
def test_unknown_address_corrupts_every_word_in_both_modes(image, plusargs):
    result = run(image, "unknown_address", *plusargs)
    assert result["violations"] == 1
    assert result["q"] == "xxxx" and result["unknown"] == 16


def test_cell_name_wrapper_simulates_with_the_model(tmp_path):
    image = tmp_path / "wrapper.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests" / "model" / "wrapper_tb.sv"),
                    str(ROOT / "rtl" / "nutsa_macro.sv"), str(ROOT / "rtl" / "nutsa_model.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(image), "+nutsa_zero_delay"], check=True, capture_output=True,
                            text=True).stdout
    # the second write changes only the low byte
    assert "wrapper q=12ff" in output, output


def test_stub_and_wrapper_have_the_same_ports():
    def ports(path):
        text = path.read_text()
        return re.findall(r"^\s*(input|output)\s+logic\s*(\[[^\]]*\])?\s*(\w+)", text, re.M)
    assert ports(ROOT / "rtl" / "nutsa_macro_stub.sv") == ports(ROOT / "rtl" / "nutsa_macro.sv")
