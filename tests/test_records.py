import pytest

from colmox import records


def test_sample_figures_take_the_posts_figures_too(tmp_path):
    (tmp_path / "run.log").write_text("fb_start = 1.95e-05\nones = 5\n")
    (tmp_path / "post.log").write_text("ones = 193\nsource_ua = 2.05\n")
    found = records.sample_figures(tmp_path)
    assert found["fb_start"] == pytest.approx(1.95e-5)
    assert found["ones"] == 193 and found["source_ua"] == pytest.approx(2.05)


def test_sample_figures_without_a_post(tmp_path):
    (tmp_path / "run.log").write_text("cal_code = 146\nresidual_na = 15.6\n")
    assert records.sample_figures(tmp_path) == {"cal_code": 146, "residual_na": 15.6}


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.sample_figures(tmp_path)


def test_collect_without_kept_lines_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.mismatch(0, tmp_path / "mismatch", "0000000")


def test_collect_marks_a_run_without_figures(tmp_path):
    build = tmp_path / "mismatch"
    build.mkdir()
    (build / "calib.printed.txt").write_text("signoff sim signoff/colmox.toml calib\n")
    (build / "count.printed.txt").write_text("signoff sim signoff/colmox.toml count\n")
    run = build / "count" / "spec" / "count" / "tt_sample_3"
    run.mkdir(parents=True)
    (run / "run.log").write_text("fb_start = 1.95e-05\n")
    (run / "post.log").write_text("ones = 189\n")
    text = records.mismatch(0, build, "0000000")
    assert "| 3 | no result | no result | no result | no result | 189 |" in text
    assert "| 4 | no result | no result | no result | no result | no result |" in text
    assert "--collect" in text


def test_crossings_collect_groups_the_kept_lines_by_bench(tmp_path):
    build = tmp_path / "crossings"
    build.mkdir()
    (build / "all.printed.txt").write_text(
        "signoff sim benches/crossings.toml idac ota vbuf pdown wake count\n"
        "wake x_ss_cold: wakeup_us=19.999\n"
        "count x_ss_cold: ones=192\n"
        "row wakeup, met on the schematic: 19.999 us\n")
    text = records.crossings(0, build, "0000000")
    wake = text.index("## wake:")
    count = text.index("## count:")
    rows = text.index("## Rows")
    assert wake < text.index("wake x_ss_cold: wakeup_us=19.999") < count
    assert count < text.index("count x_ss_cold: ones=192") < rows
    assert rows < text.index("row wakeup, met") and "--collect" in text
    assert "(nothing printed for this bench)" in text[:wake]
    assert "No table of rows" in text


def test_crossings_collect_without_kept_lines_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.crossings(0, tmp_path / "crossings", "0000000")
