import pytest

from motlane import profile

LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Circuit Equations = 3091
Total iterations = 1000
Transient iterations = 900
Transient timepoints = 300
Accepted timepoints = 290
Rejected timepoints = 10
Total analysis time (seconds) = 4.5
Matrix load time = 3
Matrix reorder time = 0.1
Matrix factor time = 1
Matrix solve time = 0.25
Total iterations = 500
Transient iterations = 0
Transient timepoints = 0
Total analysis time (seconds) = 1.5
    12 : q.xdut.xcore.x1.qnpn13g2 c b e s dt npn13g2_vbic
    13 : n.xdut.xcore.x0.nr1 a b c dt xdut.xcore.x0:res_rppd l=1e-06
    14 : n.xdut.xbias.xm1.nsg13_hv_nmos d g s b sg13_hv_nmos
    15 : c.xdut.c1 a 0 cmim_core
    16 : c.xdut.c2 a 0 1e-15
    17 : .tran 2p 8n
"""


def test_statistics_add_up_over_blocks():
    found = profile.statistics(LOG)
    assert found["blocks"] == 2
    assert found["iterations"] == 1500
    assert found["transient_iterations"] == 900
    assert found["timepoints"] == 300
    assert found["rejected"] == 10
    assert found["analysis_s"] == pytest.approx(6.0)
    assert found["equations"] == 3091
    assert found["gmin_ops"] == 1


def test_elements_by_kind():
    assert profile.elements(LOG) == {"hbt": 1, "osdi resistor": 1, "osdi mos": 1, "capacitor": 2}


def test_deck_prints_its_statistics_before_each_reset_and_at_the_end():
    deck = "t\n.control\nop\n  reset\ntran 1n 2n\n.endc\n.end\n"
    patched = profile.patch_deck(deck)
    assert patched == "t\n.control\nop\n  rusage all\n  reset\ntran 1n 2n\nrusage all\nlisting e\n.endc\n.end\n"
    with pytest.raises(profile.ProfileError):
        profile.patch_deck("t\n.end\n")


def test_tree_is_patched_once(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "motlane").mkdir()
    (tmp_path / "benches" / "a.sp").write_text("a\n.control\nop\n.endc\n.end\n")
    (tmp_path / "motlane" / "sim.py").write_text("def run(deck, path):\n    path.write_text(deck)\n")
    profile.patch_tree(tmp_path)
    profile.patch_tree(tmp_path)
    assert (tmp_path / "benches" / "a.sp").read_text().count("rusage all") == 1
    source = (tmp_path / "motlane" / "sim.py").read_text()
    assert source.count(profile.SIM_PATCH) == 1
    namespace = {}
    exec(source, namespace)

    class Sink:
        def write_text(self, text):
            self.text = text

    sink = Sink()
    namespace["run"]("x\n.control\n reset\n.endc\n", sink)
    assert sink.text == "x\n.control\n rusage all\n reset\nrusage all\nlisting e\n.endc\n"


def test_tree_without_the_deck_writer_is_refused(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "motlane").mkdir()
    (tmp_path / "benches" / "a.sp").write_text("a\n.control\n.endc\n")
    (tmp_path / "motlane" / "sim.py").write_text("def run(deck):\n    pass\n")
    with pytest.raises(profile.ProfileError, match="not there once"):
        profile.patch_tree(tmp_path)


def test_figure_line_of_a_run():
    assert profile.FIGURES.match("dac tt: lsb_pct=1.4403, pretrim_error_pct=-0.071844, steered_leak_pct=1.6736e-06")
    assert not profile.FIGURES.match("dac tt: ngspice: Error: Transient op failed, timestep too small")
