import pytest

from dibsize import cli
from dibsize.params import ParamError, read_params, tcl


def include(tmp_path, *lines):
    path = tmp_path / "params.spice"
    path.write_text("* test include\n" + "\n".join(lines) + "\n")
    return path


def test_committed_include_reads(root):
    values = read_params(root / "xschem" / "ldo_params.spice")
    assert values["pass_fingers"] == 60
    assert values["pass_w_finger"] * values["pass_fingers"] == 300
    assert values["cout_columns"] * values["cout_rows"] == 56


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamError, match="not found"):
        read_params(tmp_path / "absent.spice")


def test_empty_file_fails(tmp_path):
    with pytest.raises(ParamError, match="no .param lines"):
        read_params(include(tmp_path))


@pytest.mark.parametrize("line", [".param pass_l 0.5", ".param pass_l = ", "pass_l = 0.5",
                                  ".param pass_l = 0.5 0.6", ".parm pass_l = 0.5"])
def test_garbled_line_fails_with_its_number(tmp_path, line):
    with pytest.raises(ParamError, match=r"params.spice:3: not a '.param name = value' line"):
        read_params(include(tmp_path, ".param pass_fingers = 60", line))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ParamError, match="not a number: 'half'"):
        read_params(include(tmp_path, ".param pass_l = half"))


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(ParamError, match="no device range"):
        read_params(include(tmp_path, ".param pass_width = 5"))


def test_parameter_set_twice_fails(tmp_path):
    with pytest.raises(ParamError, match="set twice"):
        read_params(include(tmp_path, ".param pass_l = 0.5", ".param PASS_L = 0.6"))


@pytest.mark.parametrize("name, inside, outside", [
    ("pass_l", "0.5", "0.49"),
    ("pass_w_finger", "0.42", "0.41"),
    ("pass_w_finger", "100", "100.1"),
    ("pass_fingers", "1", "0"),
    ("divider_w", "2.85", "2.86"),
    ("divider_top_l", "0.5", "0.49"),
    ("divider_bottom_l", "500", "501"),
    ("cout_w", "30", "30.01"),
    ("cout_l", "2", "1.99"),
    ("cout_rows", "64", "65"),
])
def test_size_just_past_the_device_range_fails(tmp_path, name, inside, outside):
    assert read_params(include(tmp_path, f".param {name} = {inside}"))[name] == float(inside)
    with pytest.raises(ParamError, match=f"{name} = .* is outside the"):
        read_params(include(tmp_path, f".param {name} = {outside}"))


def test_fraction_of_a_finger_fails(tmp_path):
    with pytest.raises(ParamError, match="whole number"):
        read_params(include(tmp_path, ".param pass_fingers = 60.5"))


def test_unit_suffix_fails(tmp_path):
    with pytest.raises(ParamError, match="not a number: '0.5u'"):
        read_params(include(tmp_path, ".param pass_l = 0.5u"))


def test_tcl_lines(tmp_path):
    values = read_params(include(tmp_path, ".param pass_l = 0.5", ".param pass_fingers = 60"))
    assert tcl(values) == "set pass_l 0.5\nset pass_fingers 60\n"


def test_command_fails_on_a_bad_include(tmp_path, capsys):
    assert cli.main(["params", str(include(tmp_path, ".param pass_l = 0.1")), "--tcl"]) == 2
    assert "outside the length (um) range" in capsys.readouterr().err
