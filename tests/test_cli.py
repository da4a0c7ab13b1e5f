from pathlib import Path

from umkeep import cli

ROOT = Path(__file__).parent.parent
C2_1 = str(ROOT / "cells" / "c2_1.prs")


def test_characterize_without_a_netlist_fails(tmp_path, capsys):
    assert cli.main(["characterize", C2_1, "--corner", "tt_025C_1v80", "--netlists", str(tmp_path),
                     "--out", str(tmp_path / "out")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_characterize_at_an_unknown_corner_fails(tmp_path, capsys):
    (tmp_path / "umkeep__c2_1.spice").write_text(".subckt umkeep__c2_1 A B Y VGND VNB VPB VPWR\n.ends\n")
    assert cli.main(["characterize", C2_1, "--corner", "nokit_corner", "--netlists", str(tmp_path),
                     "--limits", str(ROOT / "signoff" / "umkeep.limits.toml"), "--out", str(tmp_path / "out")]) == 1
    assert "no corner named 'nokit_corner'" in capsys.readouterr().err


def test_liberty_without_tables_fails(tmp_path, capsys):
    assert cli.main(["liberty", C2_1, "--corner", "tt_025C_1v80", "--results", str(tmp_path),
                     "-o", str(tmp_path / "out.lib")]) == 1
    assert "umkeep__c2_1.json" in capsys.readouterr().err
    assert not (tmp_path / "out.lib").exists()


def test_verilog_with_a_missing_liberty_fails(tmp_path, capsys):
    assert cli.main(["verilog", C2_1, "--liberty", str(tmp_path / "none.lib"), "-o", str(tmp_path / "out.v")]) == 1
    assert "none.lib" in capsys.readouterr().err


def test_datasheet_without_tables_fails(tmp_path, capsys):
    assert cli.main(["datasheet", C2_1, "--results", str(tmp_path), "--out", str(tmp_path / "sheets")]) == 1
    assert "umkeep__c2_1.json" in capsys.readouterr().err


def test_kit_cell_is_read_for_its_behaviour():
    cell = cli.source(ROOT / "cells" / "kit" / "maj3_1.prs")
    assert cell.full_name == "sky130_fd_sc_hd__maj3_1" and not cell.rules
