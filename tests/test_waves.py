from pathlib import Path

import numpy as np
import pytest

from nutsa.waves import WaveError, Waves, read_wrdata


def write(tmp_path, text, name="bench.data"):
    path = tmp_path / name
    path.write_text(text)
    return path


CASES = Path(__file__).parent / "cases"
# a small record in the layout of ngspice's wrdata with wr_vecnames, written for these tests
GOOD = (CASES / "wrdata_good.data").read_text()


def test_reads_columns(tmp_path):
    waves = read_wrdata(write(tmp_path, GOOD))
    assert waves.names == ["time", "v(xdut.q0)", "V(BL0)", "i(vdd)"]
    np.testing.assert_allclose(waves.time, [0.0, 1e-10, 2.5e-10, 4e-10])
    np.testing.assert_allclose(waves["v(xdut.q0)"], [0.0, 0.25, 0.9, 1.8])
    np.testing.assert_allclose(waves["i(vdd)"], [-1e-6, -2e-4, -3e-4, -1e-6])
    assert waves.time.dtype == np.float64
    assert len(waves) == 4


def test_names_ignore_case(tmp_path):
    waves = read_wrdata(write(tmp_path, GOOD))
    np.testing.assert_allclose(waves["v(bl0)"], [1.8, 1.75, 1.6, 1.5])
    np.testing.assert_allclose(waves["V(XDUT.Q0)"], waves["v(xdut.q0)"])
    np.testing.assert_allclose(waves["TIME"], waves.time)
    assert "v(Bl0)" in waves
    assert "v(bl1)" not in waves


def test_blank_lines_are_skipped(tmp_path):
    waves = read_wrdata(write(tmp_path, "\n" + GOOD.replace("\n 1.0", "\n\n 1.0") + "\n\n"))
    assert len(waves) == 4


def test_repeated_time_row_is_dropped(tmp_path):
    text = "time v(a)\n0 0\n1e-9 0.5\n1e-9 0.5\n2e-9 1.0\n"
    waves = read_wrdata(write(tmp_path, text))
    np.testing.assert_allclose(waves.time, [0.0, 1e-9, 2e-9])
    np.testing.assert_allclose(waves["v(a)"], [0.0, 0.5, 1.0])


def test_single_scale_column(tmp_path):
    waves = read_wrdata(write(tmp_path, "time\n0\n1\n"))
    np.testing.assert_allclose(waves.time, [0.0, 1.0])


def test_missing_vector_names_it_and_offers_some(tmp_path):
    waves = read_wrdata(write(tmp_path, GOOD))
    with pytest.raises(WaveError) as caught:
        waves["v(xdut.q1)"]
    message = str(caught.value)
    assert "v(xdut.q1)" in message
    assert "v(xdut.q0)" in message
    assert "bench.data" in message


def test_missing_vector_without_close_match_lists_names(tmp_path):
    waves = read_wrdata(write(tmp_path, GOOD))
    with pytest.raises(WaveError) as caught:
        waves["zzz"]
    assert "time" in str(caught.value)


def test_missing_vector_is_a_value_error(tmp_path):
    waves = read_wrdata(write(tmp_path, GOOD))
    with pytest.raises(ValueError):
        waves["v(nope)"]


def test_missing_file(tmp_path):
    with pytest.raises(WaveError, match="nothing.data"):
        read_wrdata(tmp_path / "nothing.data")


def test_directory_is_not_a_file(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path)


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file(tmp_path, text):
    with pytest.raises(WaveError, match="empty"):
        read_wrdata(write(tmp_path, text))


def test_no_header(tmp_path):
    with pytest.raises(WaveError, match="header"):
        read_wrdata(write(tmp_path, "0 0\n1e-9 1\n"))


@pytest.mark.parametrize("text", ["time v(a)\n", "time v(a)\n0 1\n", "time v(a)\n0 1\n0 1\n"])
def test_fewer_than_two_rows(tmp_path, text):
    with pytest.raises(WaveError, match="at least 2"):
        read_wrdata(write(tmp_path, text))


def test_text_in_number_field():
    with pytest.raises(WaveError) as caught:
        read_wrdata(CASES / "wrdata_text_field.data")
    message = str(caught.value)
    assert "oops" in message and "v(b)" in message and ":3:" in message


@pytest.mark.parametrize("row", ["1e-9 0.5", "1e-9 0.5 0.5 0.5"])
def test_ragged_row(tmp_path, row):
    text = f"time v(a) v(b)\n0 0 0\n{row}\n2e-9 1 1\n"
    with pytest.raises(WaveError, match=":3:"):
        read_wrdata(write(tmp_path, text))


def test_decreasing_time():
    with pytest.raises(WaveError, match="backward"):
        read_wrdata(CASES / "wrdata_backward_time.data")


@pytest.mark.parametrize("bad", ["nan", "NaN", "-nan", "inf", "-inf"])
def test_non_finite_value(tmp_path, bad):
    text = f"time v(a)\n0 0\n1e-9 {bad}\n2e-9 1\n"
    with pytest.raises(WaveError, match="v\\(a\\)"):
        read_wrdata(write(tmp_path, text))


def test_non_finite_time(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(write(tmp_path, "time v(a)\n0 0\nnan 1\n"))


def test_repeated_vector_in_header(tmp_path):
    text = "time v(a) time V(A)\n0 0 0 0\n1 1 1 1\n"
    with pytest.raises(WaveError, match="twice"):
        read_wrdata(write(tmp_path, text))


def test_repeated_scale_column_is_dropped(tmp_path):
    text = " time  v(a)  time  v(b)\n 0  1.0  0  2.0\n 1e-9  1.5  1e-9  2.5\n"
    waves = read_wrdata(write(tmp_path, text))
    assert waves.names == ["time", "v(a)", "v(b)"]
    np.testing.assert_allclose(waves["v(b)"], [2.0, 2.5])


def test_repeated_scale_with_other_values_fails(tmp_path):
    text = " time  v(a)  time\n 0  1.0  0\n 1e-9  1.5  2e-9\n"
    with pytest.raises(WaveError, match="twice"):
        read_wrdata(write(tmp_path, text))


def test_waves_built_directly():
    waves = Waves(["time", "v(x)"], [[0.0, 1.0], [1.0, 3.0]])
    np.testing.assert_allclose(waves["V(X)"], [1.0, 3.0])
