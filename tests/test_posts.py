import numpy as np
import pytest

from colmox import posts
from colmox.bitstream import BitstreamError

PERIOD = 1e-6


def write_count_run(run, pattern, start=20.5e-6, xp_step=3e-3, xn_step=5e-3, source=2.006e-6,
                    sink=1.997e-6, log=True):
    """A run folder as the count deck leaves it: levels change at CLK falls, 1 ns edges."""
    time = np.arange(0, start + (len(pattern) + 2) * PERIOD, 10e-9)
    index = np.clip(np.floor((time - start) / PERIOD).astype(int), -1, len(pattern))
    bits = np.array([0] + [int(c) for c in pattern] + [0])[index + 1]
    snk_out = 1.3 * bits
    xp = 1.40 + xp_step * (1 - bits)
    xn = 0.66 + xn_step * bits

    # totals ripple with each switching but keep their mean
    ripple = 20e-9 * np.sin(2 * np.pi * (time - start) / PERIOD)
    source_total = source + ripple
    sink_total = sink - ripple
    columns = np.column_stack([time, snk_out, time, xp, time, xn, time, source_total, time, sink_total])
    np.savetxt(run / "count.data", columns)
    if log:
        (run / "run.log").write_text(f"junk line\nfb_start = {start:.6e}\nseq_ones = 0\n")


def test_count_known_pattern(tmp_path):
    pattern = ("1101" * 64)
    write_count_run(tmp_path, pattern)
    result = posts.count_figures(tmp_path, cycles=256)
    assert result["ones"] == 192
    assert result["xp_move_mv"] == pytest.approx(3.0, abs=0.05)
    assert result["xn_move_mv"] == pytest.approx(5.0, abs=0.05)
    assert (tmp_path / "bits.txt").exists()
    assert result["source_ua"] == pytest.approx(2.006, abs=1e-4)
    assert result["sink_ua"] == pytest.approx(1.997, abs=1e-4)


def test_count_keeps_source_and_sink_apart(tmp_path):
    write_count_run(tmp_path, "1101" * 64, source=1.990e-6, sink=2.012e-6)
    result = posts.count_figures(tmp_path, cycles=256)
    assert result["source_ua"] == pytest.approx(1.990, abs=1e-4)
    assert result["sink_ua"] == pytest.approx(2.012, abs=1e-4)


def test_count_without_feedback_currents_fails(tmp_path):
    write_count_run(tmp_path, "1101" * 64)
    data = np.loadtxt(tmp_path / "count.data")
    np.savetxt(tmp_path / "count.data", data[:, :6])
    with pytest.raises(BitstreamError, match="columns"):
        posts.count_figures(tmp_path, cycles=256)


def test_count_reads_the_period_after_the_fall(tmp_path):
    pattern = "0" + "1" * 255
    write_count_run(tmp_path, pattern)
    assert posts.count_figures(tmp_path, cycles=256)["ones"] == 255


def test_count_without_start_fails(tmp_path):
    write_count_run(tmp_path, "10" * 128, log=False)
    (tmp_path / "run.log").write_text("seq_ones = 3\n")
    with pytest.raises(posts.PostError, match="fb_start"):
        posts.count_figures(tmp_path)


def test_count_with_short_data_fails(tmp_path):
    write_count_run(tmp_path, "10" * 20)
    with pytest.raises((BitstreamError, posts.PostError)):
        posts.count_figures(tmp_path, cycles=256)


def test_figures_take_the_last_value():
    import tempfile, pathlib
    with tempfile.TemporaryDirectory() as folder:
        log = pathlib.Path(folder) / "run.log"
        log.write_text("a = 1\nb = x\na = 2.5e-3\nm = 4.1e-01 from= 1e-06 to= 2e-06\nn = 3x\n")
        assert posts.figures(log) == {"a": 2.5e-3, "m": 0.41}


def test_command_line_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert posts.main(["count"]) == 1


def write_sweep(run, current):
    code = np.arange(len(current), dtype=float)
    np.savetxt(run / "idac.data", np.column_stack([code, -np.asarray(current)]))


def test_idac_ideal_staircase(tmp_path):
    write_sweep(tmp_path, 2e-9 + 100e-9 * np.arange(256))
    result = posts.idac_figures(tmp_path)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["lsb_na"] == pytest.approx(100)
    assert result["zero_na"] == pytest.approx(2)


def test_idac_wide_step_and_its_mirror(tmp_path):
    current = 100e-9 * np.arange(256, dtype=float)
    current[128:] += 50e-9
    current[200:] -= 20e-9
    write_sweep(tmp_path, current)
    wide = posts.idac_figures(tmp_path)
    lsb = (current[-1] - current[0]) / 255
    assert wide["dnl_lsb"] == pytest.approx(50e-9 / lsb + 100e-9 / lsb - 1, rel=1e-6)
    mirrored = 100e-9 * np.arange(256, dtype=float)
    mirrored[128:] -= 50e-9
    mirrored[200:] += 20e-9
    write_sweep(tmp_path, mirrored)
    narrow = posts.idac_figures(tmp_path)
    assert narrow["dnl_lsb"] == pytest.approx(1 - 50e-9 / (25470e-9 / 255), rel=1e-6)
    assert narrow["inl_lsb"] == pytest.approx(wide["inl_lsb"], abs=0.01)
    assert narrow["inl_lsb"] > 0.3


def test_idac_sweep_with_missing_codes_fails(tmp_path):
    write_sweep(tmp_path, 100e-9 * np.arange(200))
    with pytest.raises(posts.PostError, match="codes 0 to 255"):
        posts.idac_figures(tmp_path)


def test_idac_reversed_sweep_fails(tmp_path):
    write_sweep(tmp_path, -100e-9 * np.arange(256))
    with pytest.raises(posts.PostError, match="does not rise"):
        posts.idac_figures(tmp_path)


def decision_pattern(length=200, seed=2):
    """Pseudo-random decisions from a fixed seed, 1 where the DAC sinks."""
    return "".join(str(bit) for bit in np.random.default_rng(seed).integers(0, 2, length))


PATTERN = decision_pattern()


def write_wake_run(run, idac_at=12.3e-6, top_at=9.0e-6, release_at=22.5e-6, pd_at=5.0e-6,
                   stop=200e-6, follow=None, settling=None, pattern=PATTERN, top_before=0.9):
    """A run folder as the wake deck leaves it. The feedback follows a decision pattern from the
    CLK fall after the forced source cycle. follow maps a column to the offsets that the last
    decisions add to a cycle's mean when they sink, the one taken at the cycle's own CLK fall
    first, and a dumped decision adds half its offset. settling is (column, amplitude, end) of an
    error that lasts from the column's step until end."""
    time = np.arange(0, stop, 5e-9)
    fall_index = np.floor((time - 0.5e-6) / 1e-6).astype(int)
    release_fall = int(round((release_at - 0.5e-6) / 1e-6))
    decisions = np.array([int(c) for c in pattern])
    fb_src = np.where(fall_index == release_fall, 1.8, 0.0)
    fb_en = np.where(fall_index > release_fall, 1.8, 0.0)
    bit = 1.8 * decisions[np.mod(fall_index, len(pattern))]

    steps = {"idac": idac_at, "source": 8e-6, "sink": 7e-6, "top": top_at}
    values = {
        "idac": np.where(time > idac_at, 15e-6, 0.0) + 50e-9 * np.sin(2 * np.pi * time / 1e-6),
        "source": np.where(time > 8e-6, 2e-6, 0.0),
        "sink": np.where(time > 7e-6, 2e-6, 0.0),
        "top": np.where(time > top_at, 1.0466, top_before) + 1e-3 * np.sin(2 * np.pi * time / 1e-6),
    }

    # Cycle k holds the decision of CLK fall k - 1 in its first half and that of fall k in its second.
    cycle = np.floor(time / 1e-6).astype(int)
    fall = np.arange(-8, cycle.max() + 1)
    state = np.where(fall == release_fall, 1,
                     np.where(fall > release_fall, 1 + decisions[np.mod(fall, len(pattern))], 0))
    sinking = np.array([0.5, 0.0, 1.0])[state]
    for name, offsets in (follow or {}).items():
        for lag, offset in enumerate(offsets):
            values[name] += offset * sinking[cycle - lag - fall[0]]
    if settling:
        name, amplitude, until = settling
        values[name] += np.where((time > steps[name]) & (time < until), amplitude, 0.0)

    reset = np.where((time > pd_at) & (time > release_at), 0.0, 1.8)
    pd = np.where(time < pd_at, 1.8, 0.0)
    columns = []
    for trace in (values["idac"], values["source"], values["sink"], values["top"], reset, pd, fb_en,
                  fb_src, bit):
        columns += [time, trace]
    np.savetxt(run / "wake.data", np.column_stack(columns))


def test_wake_top_below_its_level_on_the_way_up(tmp_path):
    write_wake_run(tmp_path, top_before=0.9)
    assert posts.wake_figures(tmp_path)["top_below_mv"] == pytest.approx(147.6, abs=0.1)
    write_wake_run(tmp_path, top_before=1.8)
    assert posts.wake_figures(tmp_path)["top_below_mv"] == pytest.approx(1.0, abs=0.05)
    write_wake_run(tmp_path, top_before=1.0366)
    assert posts.wake_figures(tmp_path)["top_below_mv"] == pytest.approx(11.0, abs=0.05)


def test_wake_waits_for_the_reset(tmp_path):
    write_wake_run(tmp_path)
    result = posts.wake_figures(tmp_path)
    assert result["release_us"] == pytest.approx(17.5, abs=0.01)
    assert result["settled_us"] == pytest.approx(8.0, abs=0.01)
    assert result["wakeup_us"] == pytest.approx(18.0, abs=0.01)


def test_wake_waits_for_the_last_current_in_either_order(tmp_path):
    write_wake_run(tmp_path, idac_at=30.2e-6, top_at=9.0e-6)
    late_idac = posts.wake_figures(tmp_path)
    write_wake_run(tmp_path, idac_at=9.0e-6, top_at=30.2e-6)
    late_top = posts.wake_figures(tmp_path)
    assert late_idac["wakeup_us"] == late_top["wakeup_us"] == pytest.approx(27.0, abs=0.01)


# SNS_TOP following three decisions, as at ff, 85 C and 1.62 V
TOP_FOLLOW = {"top": (-1.44e-3, 1.18e-3, 0.21e-3)}

# Every weight is over twice the 10 nA, so a window shifted by one decision either way leaves more
# than the tolerance unexplained.
IDAC_FOLLOW = {"idac": (-45e-9, 35e-9, 25e-9, -25e-9)}


@pytest.mark.parametrize("follow", [TOP_FOLLOW, IDAC_FOLLOW, {**TOP_FOLLOW, **IDAC_FOLLOW}])
def test_wake_reads_a_decision_following_pattern_as_settled(tmp_path, follow):
    write_wake_run(tmp_path, follow=follow)
    result = posts.wake_figures(tmp_path)
    assert result["settled_us"] == pytest.approx(8.0, abs=0.01)
    assert result["wakeup_us"] == pytest.approx(18.0, abs=0.01)


@pytest.mark.parametrize("name, error", [
    ("idac", 15e-9), ("idac", -15e-9), ("sink", 15e-9), ("source", -15e-9),
    ("top", 0.15e-3), ("top", -0.15e-3),
])
def test_wake_sees_a_settling_error_inside_the_pattern(tmp_path, name, error):
    write_wake_run(tmp_path, follow={**TOP_FOLLOW, **IDAC_FOLLOW}, settling=(name, error, 41.0e-6))
    result = posts.wake_figures(tmp_path)
    assert result["settled_us"] == pytest.approx(36.0, abs=0.01)
    assert result["wakeup_us"] == pytest.approx(37.0, abs=0.01)


@pytest.mark.parametrize("name, error", [
    ("idac", 7e-9), ("idac", -7e-9), ("top", 0.07e-3), ("top", -0.07e-3),
])
def test_wake_passes_an_error_within_the_tolerance(tmp_path, name, error):
    write_wake_run(tmp_path, follow={**TOP_FOLLOW, **IDAC_FOLLOW}, settling=(name, error, 41.0e-6))
    assert posts.wake_figures(tmp_path)["wakeup_us"] == pytest.approx(18.0, abs=0.01)


@pytest.mark.parametrize("error, wakeup", [(1e-3, 19.0), (-1e-3, 19.0), (0.5e-3, 18.0)])
def test_wake_compares_dumped_decisions_with_the_range_of_the_fit(tmp_path, error, wakeup):
    # The cycle from 22 to 23 us holds the forced source and three dumped decisions, and the fit
    # ranges from 0 to 1.39 mV over them, against the 0.695 mV that the run holds there.
    write_wake_run(tmp_path, follow=TOP_FOLLOW, settling=("top", error, 23.0e-6))
    assert posts.wake_figures(tmp_path)["wakeup_us"] == pytest.approx(wakeup, abs=0.01)


def test_wake_never_settled_fails(tmp_path):
    write_wake_run(tmp_path, follow=IDAC_FOLLOW, settling=("idac", 40e-9, 170.5e-6))
    with pytest.raises(posts.PostError, match="not settled"):
        posts.wake_figures(tmp_path)


def test_wake_run_too_short_fails(tmp_path):
    write_wake_run(tmp_path, stop=100e-6)
    with pytest.raises(posts.PostError, match="80 cycles"):
        posts.wake_figures(tmp_path)


@pytest.mark.parametrize("pattern", ["100", "1", "1" * 149 + "0" * 51])
def test_wake_with_an_undetermined_fit_fails(tmp_path, pattern):
    # "100" makes the lagged decisions collinear, "1" never varies, and the step changes once
    write_wake_run(tmp_path, pattern=pattern)
    with pytest.raises(posts.PostError, match="does not determine"):
        posts.wake_figures(tmp_path)


def test_wake_with_too_short_a_tail_fails(tmp_path):
    write_wake_run(tmp_path)
    with pytest.raises(posts.PostError, match="too short"):
        posts.wake_figures(tmp_path, tail_cycles=8)


def test_wake_with_a_tail_reaching_into_the_reset_fails(tmp_path):
    write_wake_run(tmp_path)
    with pytest.raises(posts.PostError, match="dumped within the tail"):
        posts.wake_figures(tmp_path, tail_cycles=180)


def test_wake_with_missing_column_fails(tmp_path):
    write_wake_run(tmp_path)
    data = np.loadtxt(tmp_path / "wake.data")
    np.savetxt(tmp_path / "wake.data", data[:, :16])
    with pytest.raises(posts.PostError, match="columns"):
        posts.wake_figures(tmp_path)


@pytest.mark.parametrize("field, message", [("1.0466x", "unreadable"), ("nan", "not a number")])
def test_wake_with_garbled_data_fails(tmp_path, field, message):
    write_wake_run(tmp_path)
    lines = (tmp_path / "wake.data").read_text().splitlines()
    fields = lines[20000].split()
    fields[7] = field
    lines[20000] = " ".join(fields)
    (tmp_path / "wake.data").write_text("\n".join(lines) + "\n")
    with pytest.raises(posts.PostError, match=message):
        posts.wake_figures(tmp_path)


def test_decision_changed_at_a_rising_edge_fails(tmp_path):
    write_count_run(tmp_path, "1101" * 64)
    data = np.loadtxt(tmp_path / "count.data")
    time = data[:, 0]
    # the sink line jumps high at the CLK rise inside a sourcing period (98.5 to 99.5 us)
    flip = (time >= 99.0e-6) & (time < 99.3e-6)
    data[flip, 1] = 1.3
    np.savetxt(tmp_path / "count.data", data)
    with pytest.raises(posts.PostError, match="away from a CLK fall"):
        posts.count_figures(tmp_path, cycles=256)


def test_fall_aligned_changes_pass_and_a_stray_one_fails():
    time = np.arange(0, 10e-6, 10e-9)
    aligned = np.where(np.mod(np.floor(time / 1e-6 - 0.5), 2) == 0, 1.8, 0.0)
    posts.check_fall_aligned(time, aligned, "line")
    stray = aligned.copy()
    stray[(time > 4.0e-6) & (time < 4.2e-6)] = 1.8
    with pytest.raises(posts.PostError, match="2 times"):
        posts.check_fall_aligned(time, stray, "line")


def test_wake_with_bit_flipped_at_a_rising_edge_fails(tmp_path):
    write_wake_run(tmp_path)
    data = np.loadtxt(tmp_path / "wake.data")
    time = data[:, 0]
    data[(time >= 60e-6) & (time < 60.3e-6), 17] = 1.8 - data[(time >= 60e-6) & (time < 60.3e-6), 17]
    np.savetxt(tmp_path / "wake.data", data)
    with pytest.raises(posts.PostError, match="BIT changed"):
        posts.wake_figures(tmp_path)


def test_nonlinearity_of_one_wide_step():
    current = 100e-9 * np.arange(256, dtype=float)
    current[100:] += 50e-9
    dnl, inl, lsb = posts.nonlinearity(current)
    assert lsb == pytest.approx(100e-9 * 255.5 / 255)
    assert dnl.size == 255 and inl.size == 256

    # the step into code 100 is 1.5 nominal LSB, every other one gives up 0.5 / 255.5 LSB
    assert dnl[99] == pytest.approx(0.5, abs=0.005)
    assert dnl[99] == pytest.approx(1.5 * 255 / 255.5 - 1)
    others = np.delete(dnl, 99)
    assert others == pytest.approx(np.full(254, -0.5 / 255.5))
    assert inl[0] == inl[-1] == pytest.approx(0, abs=1e-12)
    assert inl[99] == pytest.approx(99 * 255 / 255.5 - 99)
    assert inl[100] == pytest.approx(100.5 * 255 / 255.5 - 100)
    assert np.argmax(np.abs(inl)) == 100


def test_nonlinearity_keeps_each_error_at_its_code():
    wide_first = 100e-9 * np.arange(256, dtype=float)
    wide_first[50:] += 40e-9
    wide_first[200:] -= 30e-9
    dnl, inl, _ = posts.nonlinearity(wide_first)
    assert dnl[49] == pytest.approx(0.4, abs=0.01)
    assert dnl[199] == pytest.approx(-0.3, abs=0.01)
    assert np.argmax(np.abs(dnl)) == 49
    assert inl[120] == pytest.approx(0.4 - 0.1 * 120 / 255, abs=0.005)

    narrow_first = 100e-9 * np.arange(256, dtype=float)
    narrow_first[50:] -= 30e-9
    narrow_first[200:] += 40e-9
    dnl, inl, _ = posts.nonlinearity(narrow_first)
    assert dnl[49] == pytest.approx(-0.3, abs=0.01)
    assert dnl[199] == pytest.approx(0.4, abs=0.01)
    assert np.argmax(np.abs(dnl)) == 199
    assert inl[120] == pytest.approx(-0.3 - 0.1 * 120 / 255, abs=0.005)


def test_idac_figures_come_from_the_per_code_errors(tmp_path):
    current = 2e-9 + 100e-9 * np.arange(256, dtype=float)
    current[30:] += 35e-9
    write_sweep(tmp_path, current)
    dnl, inl, lsb = posts.nonlinearity(posts.idac_sweep(tmp_path))
    result = posts.idac_figures(tmp_path)
    assert result["dnl_lsb"] == np.max(np.abs(dnl))
    assert result["inl_lsb"] == np.max(np.abs(inl))
    assert result["lsb_na"] == 1e9 * lsb


@pytest.mark.parametrize("current", [
    [1e-7],
    [0.0, np.nan, 2e-7, 3e-7],
    [0.0, 1e-7, np.inf, 3e-7],
    [0.0, 0.0, 0.0],
])
def test_nonlinearity_of_a_broken_sweep_fails(current):
    with pytest.raises(posts.PostError):
        posts.nonlinearity(current)


def test_idac_sweep_garbled_fails(tmp_path):
    write_sweep(tmp_path, 100e-9 * np.arange(256))
    lines = (tmp_path / "idac.data").read_text().splitlines()
    lines[17] = lines[17].split()[0] + " 1.2e-06x"
    (tmp_path / "idac.data").write_text("\n".join(lines) + "\n")
    with pytest.raises(BitstreamError, match="unreadable"):
        posts.idac_sweep(tmp_path)
