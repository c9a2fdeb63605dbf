import pytest

from tools.figures import read_values, simulation_cpu


def write(tmp_path, text):
    path = tmp_path / "values.txt"
    path.write_text(text)
    return path


def test_reads_named_values(tmp_path):
    path = write(tmp_path, "r1_ohm = 1.0e+05\n\ncf1_f = 8.14e-13\n")
    assert read_values(path, ["cf1_f", "r1_ohm"]) == {"cf1_f": 8.14e-13, "r1_ohm": 1.0e5}


def test_missing_name_fails(tmp_path):
    path = write(tmp_path, "r1_ohm = 1.0e+05\n")
    with pytest.raises(ValueError, match="cf1_f"):
        read_values(path, ["r1_ohm", "cf1_f"])


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, "r1_ohm = 1.0e+05\nError: no such vector\n")
    with pytest.raises(ValueError):
        read_values(path, ["r1_ohm"])


def test_non_number_fails(tmp_path):
    path = write(tmp_path, "r1_ohm = nope\n")
    with pytest.raises(ValueError):
        read_values(path, ["r1_ohm"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_values(tmp_path / "absent.txt", ["r1_ohm"])


def test_simulation_cpu_prints_the_command_benches_line(tmp_path, capsys):
    path = tmp_path / "cpu_s.txt"
    path.write_text("651.4\n")
    assert simulation_cpu(path) == pytest.approx(651.4)
    assert capsys.readouterr().err == "651 s CPU in the simulations\n"


@pytest.mark.parametrize("text", ["", "abc\n", "0\n", "-3\n"])
def test_simulation_cpu_refuses_an_empty_or_garbled_file(tmp_path, text):
    path = tmp_path / "cpu_s.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        simulation_cpu(path)


def test_simulation_cpu_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        simulation_cpu(tmp_path / "cpu_s.txt")
