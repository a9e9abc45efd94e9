import pytest

from motlane import side_by_side


def write(spec, bench, where, log, text):
    folder = spec / bench / where
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)


def figures(tmp_path, name, lines):
    spec = tmp_path / name
    for (bench, where, log), text in lines.items():
        write(spec, bench, where, log, text)
    return spec


def verdicts(before, after):
    return {(row[0], row[1], row[2]): row[-1] for row in side_by_side.compare(before, after)}


def test_figures_come_from_every_log_and_folder(tmp_path):
    spec = figures(tmp_path, "a", {
        ("sparam", "tt", "run.log"): "code = 14\nicore_ma = 19.9856\nNote: something = else\n",
        ("sparam", "tt", "post.log"): "gain_db = 11.9961\n",
        ("trim", "tt/1", "command.log"): "code = 15\nrounding_margin_lsb = 0.6\n",
    })
    read = side_by_side.read_figures(spec)
    assert read == {("sparam", "tt", "code"): 14, ("sparam", "tt", "icore_ma"): 19.9856,
                    ("sparam", "tt", "gain_db"): 11.9961, ("trim", "tt/1", "code"): 15,
                    ("trim", "tt/1", "rounding_margin_lsb"): 0.6}


@pytest.mark.parametrize("name, old, new, verdict", [
    ("gain_db", 11.99, 12.08, "within"),
    ("gain_db", 11.99, 12.10, "outside"),
    ("imd3_dbc", -47.99, -47.90, "within"),
    ("icore_ma", 19.986, 20.005, "within"),
    ("icore_ma", 19.986, 20.010, "outside"),
    ("code", 14, 15, "outside"),
    ("k_min_constant_q", 1.44, 1.449, "within"),
    ("k_min_constant_q", 1.44, 1.452, "outside"),
    ("vce_peak_v", 1.3014, 1.3040, "within"),
    ("vce_peak_v", 1.3014, 1.3050, "outside"),
    ("total_mw", 30.0, 30.02, "within"),
    ("total_mw", 30.0, 30.04, "outside"),
    ("core_error_pct", -0.07, 0.02, "within"),
    ("core_error_pct", -0.07, 0.04, "outside"),
    ("peak_ghz", 4.95, 4.975, "outside"),
    ("phase_margin_deg", 63.4, 64.3, "within"),
    ("phase_margin_deg", 63.4, 64.5, "outside"),
    ("mystery", 1.0, 1.0, "no tolerance"),
    ("setup_slack_ns", 4.05, 4.05, "within"),
    ("hold_slack_ns", 0.124, 0.125, "outside"),
    ("col_cap_ff", 592.0, 592.0, "within"),
    ("cpu_s", 369.0, 315.0, "cost, not compared"),
])
def test_tolerances(name, old, new, verdict):
    before = {("b", "tt", name): old}
    after = {("b", "tt", name): new}
    assert verdicts(before, after)[("b", "tt", name)] == verdict


def test_a_figure_on_one_side_only_is_a_miss():
    before = {("b", "tt", "gain_db"): 1.0, ("b", "slow_hot", "gain_db"): 1.0}
    after = {("b", "tt", "gain_db"): 1.0}
    assert verdicts(before, after)[("b", "slow_hot", "gain_db")] == "missing after"
    assert verdicts(after, before)[("b", "slow_hot", "gain_db")] == "missing before"


def test_a_figure_printed_twice_with_two_values_is_refused(tmp_path):
    spec = figures(tmp_path, "a", {("dac", "tt", "run.log"): "lsb_pct = 1.44\nlsb_pct = 1.45\n"})
    with pytest.raises(side_by_side.ReadError, match="lsb_pct"):
        side_by_side.read_figures(spec)


def test_an_empty_or_missing_folder_is_refused(tmp_path):
    with pytest.raises(side_by_side.ReadError):
        side_by_side.read_figures(tmp_path / "none")
    (tmp_path / "empty" / "dac" / "tt").mkdir(parents=True)
    with pytest.raises(side_by_side.ReadError, match="no figure"):
        side_by_side.read_figures(tmp_path / "empty")


def test_exit_status(tmp_path):
    a = figures(tmp_path, "a", {("dac", "tt", "run.log"): "lsb_pct = 1.44\n"})
    b = figures(tmp_path, "b", {("dac", "tt", "run.log"): "lsb_pct = 1.45\n"})
    c = figures(tmp_path, "c", {("dac", "tt", "run.log"): "lsb_pct = 1.60\n"})
    table = tmp_path / "table.md"
    assert side_by_side.main([str(a), str(b), "--table", str(table)]) == 0
    assert "| dac | tt | lsb_pct |" in table.read_text()
    assert side_by_side.main([str(a), str(c)]) == 1
    assert side_by_side.main([str(a), str(tmp_path / "none")]) == 2
