import pytest

from apex_spread.kit_median import KitMedianError, cell_medians, main

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def test_medians_by_hand(tmp_path):
    path = tmp_path / "reference.tt.csv"
    path.write_text(HEADER + "a,A-Y,combinational,cell_rise,0 0,110,100\n"
                             "a,A-Y,combinational,cell_fall,0 0,80,100\n"
                             "a,A-Y,combinational,cell_fall,0 1,101,100\n"
                             "b,A-X,combinational,cell_rise,0 0,50,100\n")
    medians, overall = cell_medians(path)
    assert medians == {"a": (3, pytest.approx(10.0)), "b": (1, pytest.approx(50.0))}
    assert overall == pytest.approx(15.0)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(KitMedianError, match="missing"):
        cell_medians(tmp_path / "absent.csv")
    path = tmp_path / "reference.tt.csv"
    path.write_text("cell,own_ps\n")
    with pytest.raises(KitMedianError, match="lacks"):
        cell_medians(path)
    path.write_text(HEADER + "a,A-Y,combinational,cell_rise,0 0,1x0,100\n")
    with pytest.raises(KitMedianError, match="unreadable"):
        cell_medians(path)
    path.write_text(HEADER)
    with pytest.raises(KitMedianError, match="no rows"):
        cell_medians(path)


def test_command_without_a_table_prints_its_usage(capsys):
    assert main([]) == 2
    assert capsys.readouterr().err.splitlines() == ["usage: python -m apex_spread.kit_median REFERENCE.csv"]
