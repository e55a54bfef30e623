import pytest

from crossings import collect

ROWS = [
    ("project", {"name": "por_release_slow", "figure": "por.vdda_release_v", "max": 1.42, "unit": "V"}),
    ("project", {"name": "por_release_fast", "figure": "por.vddd_release_v", "min": 0.75, "unit": "V"}),
    ("locked", {"name": "bias_start", "figure": "startup.current_ratio", "min": 0.98, "max": 1.02}),
]


def write_run(folder, bench, case, text):
    log = folder / bench / "sim" / "spec" / bench / case / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return log


def test_read_figures_keeps_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("t_release           =  1.695849e-04\nvdda_release_v = 1.37\nvdda_release_v = 1.38\n"
                   "vdda#branch 1e-9\nError: something = else\n")
    figures = collect.read_figures(log)
    assert figures == {"t_release": pytest.approx(1.695849e-4), "vdda_release_v": 1.38}


def test_read_figures_missing_log(tmp_path):
    with pytest.raises(collect.CrossingError):
        collect.read_figures(tmp_path / "absent.log")


def test_judge_both_senses():
    upper, lower, both = (row for _, row in ROWS)
    assert collect.judge(1.41, upper) and not collect.judge(1.43, upper)
    assert collect.judge(0.76, lower) and not collect.judge(0.74, lower)
    assert collect.judge(1.0, both)
    assert not collect.judge(0.97, both) and not collect.judge(1.03, both)
    assert not collect.judge(None, upper)


def test_collect_counts_misses_and_failed_runs(tmp_path):
    write_run(tmp_path, "por", "hot", "vdda_release_v = 0.86\nvddd_release_v = 0.70\n")
    write_run(tmp_path, "por", "cold", "vdda_release_v = 1.37\nvddd_release_v = 1.37\n")
    (tmp_path / "startup").mkdir()
    (tmp_path / "startup" / "failed").write_text("signoff sim exited with an error")
    lines, misses = collect.collect(tmp_path, ROWS)
    assert misses == 3
    assert "| por | hot | por_release_fast | project | >= 0.75 V | 0.7 | no |" in lines
    assert "| por | cold | por_release_slow | project | <= 1.42 V | 1.37 | yes |" in lines
    assert "| startup | all | all | | | no runs found | no |" in lines


def test_collect_figure_not_printed_is_a_miss(tmp_path):
    write_run(tmp_path, "por", "cold", "vdda_release_v = 1.37\n")
    lines, misses = collect.collect(tmp_path, ROWS)
    assert misses == 1
    assert "| por | cold | por_release_fast | project | >= 0.75 V | not printed | no |" in lines


def test_locked_rows_are_read():
    sources = {source for source, _ in collect.read_rows()}
    names = {row["name"] for _, row in collect.read_rows()}
    assert sources == {"locked", "project"}
    assert {"s21_band", "powerdown_current", "por_release_slow"} <= names


def test_collect_reads_the_post_script_log(tmp_path):
    log = write_run(tmp_path, "startup", "cold", "i_fast = 2e-4\n")
    (log.parent / "post.log").write_text("current_ratio = 1.01\n")
    lines, misses = collect.collect(tmp_path, ROWS)
    assert misses == 0
    assert "| startup | cold | bias_start | locked | >= 0.98 and <= 1.02 | 1.01 | yes |" in lines


def test_sample_rows_are_listed_not_judged(tmp_path):
    write_run(tmp_path, "sparam", "cold", "stage1_ma = 1.25\n")
    rows = [("project", {"name": "stage1_spread", "figure": "sparam.stage1_ma", "max": 0.08,
                         "samples": 50, "statistic": "sigma/mean"})]
    lines, misses = collect.collect(tmp_path, rows)
    assert misses == 0
    assert "| sparam | cold | stage1_spread | project | <= 0.08 | not run, 50-sample row | n/a |" in lines
