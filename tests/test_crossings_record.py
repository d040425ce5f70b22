import textwrap

import pytest

from flow import crossings_record


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(textwrap.dedent(text).lstrip())
    return str(path)


@pytest.fixture
def limits(tmp_path):
    return write(tmp_path, "rows.toml", """
        [[spec]]
        name = "delay"
        max = 20
        [[spec]]
        name = "margin"
        min = 60
        """)


def test_marks_each_miss_in_its_own_column(tmp_path, limits, capsys):
    values = write(tmp_path, "values.csv", """
        row,where,value,unit,netlist
        delay,hot,21.5,ns,schematic
        delay,cold,18.0,ns,schematic
        margin,hot,65,deg,schematic
        margin,cold,59,deg,schematic
        """)
    assert crossings_record.main([values, "--limits", limits, "--commit", "abc1234"]) == 0
    out = capsys.readouterr().out
    assert "at commit abc1234;" in out
    assert "| delay | at most 20 | 18 ns | 21.5 ns (missed) |" in out
    assert "| margin | at least 60 | 59 deg (missed) | 65 deg |" in out


def test_absent_figure_is_shown(tmp_path, limits, capsys):
    values = write(tmp_path, "values.csv", """
        row,where,value,unit,netlist
        delay,hot,19,ns,schematic
        margin,cold,70,deg,schematic
        """)
    assert crossings_record.main([values, "--limits", limits, "--commit", "abc1234"]) == 0
    out = capsys.readouterr().out
    assert "| delay | at most 20 | no figure | 19 ns |" in out


def test_garbled_value_fails(tmp_path, limits):
    values = write(tmp_path, "values.csv", """
        row,where,value,unit,netlist
        delay,hot,n/a,ns,schematic
        """)
    assert crossings_record.main([values, "--limits", limits, "--commit", "abc1234"]) == 1


def test_missing_or_wrong_file_fails(tmp_path, limits):
    assert crossings_record.main([str(tmp_path / "none.csv"), "--limits", limits, "--commit", "abc1234"]) == 1
    other = write(tmp_path, "other.csv", "a,b\n1,2\n")
    assert crossings_record.main([other, "--limits", limits, "--commit", "abc1234"]) == 1


def test_blank_commit_fails(tmp_path, limits):
    values = write(tmp_path, "values.csv", """
        row,where,value,unit,netlist
        delay,hot,19,ns,schematic
        """)
    assert crossings_record.main([values, "--limits", limits, "--commit", " "]) == 1
    with pytest.raises(SystemExit):
        crossings_record.main([values, "--limits", limits])
