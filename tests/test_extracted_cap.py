import pytest

from motlane import extracted_cap

NETLIST = """* core, extracted
.subckt other col vee
C0 col vee 1p
.ends other
.subckt hbt_core col base rep_c rep_b vee
X0 col bi ea vee npn13g2 nx=8
Cw0 base col 7.6e-16
Cw1 col vee 4.5e-13
Cw2 vee col 100f
+ m=1
cw3 COL 0 0.05p
Cw4 base vee 3e-13
Cw5 base ea 2e-16
Cw6 rep_c vee 1e-14
.ends hbt_core
"""


def write(tmp_path, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return str(path)


def test_known_netlist_sums(tmp_path, capsys):
    path = write(tmp_path, NETLIST)
    found = extracted_cap.capacitors(path)
    assert extracted_cap.to_ground(found, "col") == pytest.approx(600e-15)
    assert extracted_cap.to_ground(found, "base") == pytest.approx(300e-15)
    assert extracted_cap.main([path]) == 0
    out = capsys.readouterr().out
    assert "col_ground_ff = 600.00" in out
    assert "base_ground_ff = 300.00" in out


def test_value_suffixes():
    assert extracted_cap.value("4.3522e-13") == pytest.approx(435.22e-15)
    assert extracted_cap.value("12fF") == pytest.approx(12e-15)
    assert extracted_cap.value("1.5MEG") == pytest.approx(1.5e6)
    with pytest.raises(ValueError):
        extracted_cap.value("4.3x")


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, NETLIST.replace("Cw4 base vee 3e-13", "Cw4 base vee 3e-1q3"))
    with pytest.raises(extracted_cap.NetlistError, match="not understood"):
        extracted_cap.capacitors(path)
    assert extracted_cap.main([path]) == 2
    path = write(tmp_path, NETLIST.replace("Cw4 base vee 3e-13", "Cw4 base"))
    assert extracted_cap.main([path]) == 2


def test_missing_net_fails(tmp_path):
    path = write(tmp_path, NETLIST.replace("Cw4 base vee 3e-13\n", ""))
    with pytest.raises(extracted_cap.NetlistError, match="no capacitance from base"):
        extracted_cap.to_ground(extracted_cap.capacitors(path), "base")
    assert extracted_cap.main([path]) == 2


def test_missing_file_cell_or_end_fails(tmp_path):
    assert extracted_cap.main([str(tmp_path / "absent.spice")]) == 2
    path = write(tmp_path, NETLIST.replace("hbt_core", "hbt_cell"))
    assert extracted_cap.main([path]) == 2
    path = write(tmp_path, NETLIST.replace(".ends hbt_core\n", ""))
    assert extracted_cap.main([path]) == 2


def test_no_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert extracted_cap.main([]) == 2
