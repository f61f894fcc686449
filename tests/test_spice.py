import pytest

from rowsa.design import RowsaError
from rowsa.spice import run


def deck(*control):
    return "\n".join(["* runner check", "V1 a 0 1.5", "R1 a 0 1k", ".control", "op", *control, ".endc", ".end", ""])


def test_figures_read(tmp_path):
    values = run("read", deck("echo a = $&v(a)", "echo b = -2e-3"), ["a", "b"], runs=tmp_path)
    assert values == {"a": 1.5, "b": -0.002}


def test_one_thread_fixed_seed(tmp_path):
    values = run("setup", deck("echo threads = $num_threads", "echo seed = $rndseed"), ["threads", "seed"], runs=tmp_path)
    assert values == {"threads": 1, "seed": 1}
    assert (tmp_path / "setup" / "setup.sp").exists()


def test_unknown_cell_raises(tmp_path):
    text = deck("echo a = 1").replace("R1 a 0 1k", "x1 a 0 nothere")
    with pytest.raises(RowsaError, match="ngspice failed"):
        run("unknown", text, ["a"], runs=tmp_path)


def test_failed_op_raises(tmp_path):
    text = deck("echo a = 1").replace("R1 a 0 1k", "V2 a 0 2")
    with pytest.raises(RowsaError, match="ngspice failed"):
        run("shorted", text, ["a"], runs=tmp_path)


def test_missing_vector_raises(tmp_path):
    with pytest.raises(RowsaError, match="ngspice failed"):
        run("vector", deck("echo a = $&v(nothere)"), ["a"], runs=tmp_path)


def test_dropped_line_raises(tmp_path):
    text = deck("echo a = 1").replace("R1 a 0 1k", "R1 a 0")
    with pytest.raises(RowsaError, match="ngspice failed"):
        run("dropped", text, ["a"], runs=tmp_path)


def test_missing_figure_raises(tmp_path):
    with pytest.raises(RowsaError, match="printed no b"):
        run("missing", deck("echo a = 1"), ["a", "b"], runs=tmp_path)


@pytest.mark.parametrize("text", ["volts", "1.2.3", "nan"])
def test_unreadable_figure_raises(tmp_path, text):
    with pytest.raises(RowsaError, match="cannot read"):
        run("unreadable", deck(f"echo a = {text}"), ["a"], runs=tmp_path)


def test_timeout_raises(tmp_path):
    with pytest.raises(RowsaError, match="still running"):
        run("hung", deck("while 1", "end", "echo a = 1"), ["a"], runs=tmp_path, timeout=2)


def test_gmin_reaches_the_junctions(tmp_path):
    # a reverse-biased diode conducts only its saturation current and gmin times the bias
    text = deck("echo leak = $&i(v1)").replace("V1 a 0 1.5", "V1 a 0 -2").replace(
        "R1 a 0 1k", "D1 a 0 tiny\n.model tiny d is=1e-18")
    values = run("gmin", text, ["leak"], runs=tmp_path)
    assert 1e-15 < abs(values["leak"]) < 3e-15
