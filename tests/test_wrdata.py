import pytest

from meas import wrdata


def test_real_and_complex_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" frequency v(b) v(b) v(a)\n 1e3 1.0 -2.0 0.5\n 1e4 3.0 4.0 0.25\n")
    table = wrdata.read(path)
    assert list(table["frequency"]) == [1e3, 1e4]
    assert table["v(b)"][1] == 3 + 4j
    assert list(table["v(a)"]) == [0.5, 0.25]


def test_missing_file_fails(tmp_path):
    with pytest.raises(wrdata.BadTable):
        wrdata.read(tmp_path / "none.txt")


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 nan?\n")
    with pytest.raises(wrdata.BadTable):
        wrdata.read(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a) v(b)\n 0 1\n")
    with pytest.raises(wrdata.BadTable):
        wrdata.read(path)


def test_missing_vector_fails():
    with pytest.raises(wrdata.BadTable):
        wrdata.column({"time": [0]}, "v(x)")


def test_figure_refuses_nan():
    with pytest.raises(wrdata.BadTable):
        wrdata.figure("x", float("nan"))
