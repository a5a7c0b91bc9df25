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


MISMATCH_BENCHES = ("calib", "count", "fbdac", "model_sample", "channel")


def mismatch_build(tmp_path, leave_out=()):
    """A record's folder with every bench's kept lines, and no runs yet."""
    build = tmp_path / "mismatch"
    build.mkdir()
    for bench in MISMATCH_BENCHES:
        if bench not in leave_out:
            (build / f"{bench}.printed.txt").write_text(f"signoff sim CONFIG {bench}\n{bench} tt: kept\n")
    return build


def sample_run(build, bench, sample, text, log="run.log", point="tt"):
    run = build / bench / "spec" / bench / f"{point}_sample_{sample}"
    run.mkdir(parents=True)
    (run / log).write_text(text)
    return run


def section(text, heading):
    """The heading and rows of one section's table, without the rule under the heading."""
    body = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]
    return [line for line in body.splitlines() if line.startswith("| ")]


def test_collect_marks_a_run_without_figures(tmp_path):
    build = mismatch_build(tmp_path)
    run = sample_run(build, "count", 3, "fb_start = 1.95e-05\n")
    (run / "post.log").write_text("ones = 192\n")
    sample_run(build, "calib", 3, "cal_code = 146\n", point="tt_rbase_10000.0")
    text = records.mismatch(0, build, "0000000")
    assert "| 3 | 146 | no result | no result | no result |" in section(text, "Calibration")
    assert "| 4 | no result | no result | no result | no result |" in section(text, "Calibration")
    assert section(text, "Count")[1:4] == ["| 1 | no result |", "| 2 | no result |", "| 3 | 192 |"]
    assert "No count lies outside 190 to 194. No count from samples 1, 2, 4," in text
    assert "No count from any sample." in text.split("## Model", 1)[1]
    assert len(section(text, "Channel")) == 1 + records.CHANNEL_SAMPLES
    assert len(section(text, "Model")) == 1 + records.MISMATCH_SAMPLES
    assert "--collect" in text and "0000000" in text


def test_collect_marks_counts_outside_the_budget_as_misses(tmp_path):
    build = mismatch_build(tmp_path)
    for sample, ones in ((1, 189), (2, 190), (3, 194), (4, 195)):
        run = sample_run(build, "count", sample, "fb_start = 1.95e-05\nones = 5\n")
        (run / "post.log").write_text(f"ones = {ones}\n")
    sample_run(build, "model_sample", 7, "source_ua = 2.1\nones = 185\n", log="command.log")
    text = records.mismatch(0, build, "0000000")
    assert section(text, "Count")[1:5] == ["| 1 | 189, miss |", "| 2 | 190 |", "| 3 | 194 |",
                                           "| 4 | 195, miss |"]
    assert "outside 190 to 194): samples 1, 4." in text
    model = section(text, "Model")
    assert model[7].startswith("| 7 | 2.1000 | no result | 185, miss | no result |")
    assert "outside 190 to 194): samples 7." in text


def test_collect_tables_the_feedback_dac_with_its_spread(tmp_path):
    build = mismatch_build(tmp_path)
    for sample, (source, sink) in enumerate(((1.99, 2.01), (2.03, 1.98), (1.97, 2.00)), start=1):
        sample_run(build, "fbdac", sample, f"source_ua = {source}\nsink_ua = {sink}\n"
                                           "leakage_na = 0.017\n")
    rows = section(records.mismatch(0, build, "0000000"), "Feedback DAC")
    assert rows[0] == "| sample | source (uA) | sink (uA) |"
    assert rows[1:4] == ["| 1 | 1.9900 | 2.0100 |", "| 2 | 2.0300 | 1.9800 |",
                         "| 3 | 1.9700 | 2.0000 |"]
    assert rows[4] == "| 4 | no result | no result |"
    assert rows[-3:] == ["| min | 1.9700 | 1.9800 |", "| max | 2.0300 | 2.0100 |",
                         "| σ | 0.0306 | 0.0153 |"]


def test_collect_tables_the_channel_and_the_model_by_column(tmp_path):
    build = mismatch_build(tmp_path)
    sample_run(build, "channel", 2, "cal_code = 147\ncount1 = 129\ncount2 = 233\n"
               "error_counts = 1.25\ndr_pct = -10.0123\ncount_diff = 1\n", log="command.log")
    sample_run(build, "model_sample", 5, "source_ua = 1.9984\nsink_ua = 1.9998\nones = 192\n"
               "cal_code = 146\ncount1 = 130\ncount2 = 232\nerror_counts = 0.3\n"
               "dr_pct = -9.98\n", log="command.log")
    text = records.mismatch(0, build, "0000000")
    channel = section(text, "Channel")
    assert channel[0] == "| sample | code | count1 | count2 | count error | change read |"
    assert channel[2] == "| 2 | 147 | 129 | 233 | 1.250 | -10.012 % |"
    assert channel[1] == "| 1 | no result | no result | no result | no result | no result |"
    model = section(text, "Model")
    assert model[0] == ("| sample | source (uA) | sink (uA) | count, 1.000 uA | code | count1 | "
                        "count2 | count error | change read |")
    assert model[5] == "| 5 | 1.9984 | 1.9998 | 192 | 146 | 130 | 232 | 0.300 | -9.980 % |"


@pytest.mark.parametrize("bench", MISMATCH_BENCHES)
def test_collect_without_a_benchs_kept_lines_fails(tmp_path, bench):
    with pytest.raises(records.RecordError, match=f"{bench}.printed.txt"):
        records.mismatch(0, mismatch_build(tmp_path, leave_out=[bench]), "0000000")


def test_collect_quotes_every_benchs_kept_lines(tmp_path):
    text = records.mismatch(0, mismatch_build(tmp_path), "0000000")
    printed = text.split("## What signoff sim printed", 1)[1]
    for bench in MISMATCH_BENCHES:
        assert f"{bench} tt: kept" in printed


def test_sample_figures_of_a_command_bench(tmp_path):
    (tmp_path / "command.log").write_text("# model, corner tt\nones = 191\ndr_pct = -9.9\n")
    assert records.sample_figures(tmp_path) == {"ones": 191, "dr_pct": -9.9}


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
