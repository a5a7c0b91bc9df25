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


def write_wake_run(run, idac_at=12.3e-6, top_at=9.0e-6, release_at=22.5e-6, pd_at=5.0e-6,
                   stop=200e-6, follow=None, settling=None, pattern="100"):
    """A run folder as the wake deck leaves it. The feedback follows a repeating decision pattern
    from the CLK fall after the forced source cycle; follow maps a cycle's pair of feedback states
    (2 sink, 1 source, 0 dumped) to an offset of the IDAC current in that cycle, and settling is
    (amplitude, end) of an error on the IDAC current that lasts until end."""
    time = np.arange(0, stop, 5e-9)
    fall_index = np.floor((time - 0.5e-6) / 1e-6).astype(int)
    release_fall = int(round((release_at - 0.5e-6) / 1e-6))
    decision = np.array([int(c) for c in pattern])[np.mod(fall_index, len(pattern))]
    fb_src = np.where(fall_index == release_fall, 1.8, 0.0)
    fb_en = np.where(fall_index > release_fall, 1.8, 0.0)
    bit = 1.8 * decision
    state = np.where(fb_src > 0, 1, np.where(fb_en > 0, np.where(bit > 0, 2, 1), 0))

    idac = np.where(time > idac_at, 15e-6, 0.0) + 50e-9 * np.sin(2 * np.pi * time / 1e-6)
    if follow:
        cycle = np.floor(time / 1e-6).astype(int)
        state_at = lambda t: np.interp(t, time, state).round().astype(int)
        for k in np.unique(cycle):
            inside = cycle == k
            pair = (state_at(k * 1e-6 + 0.25e-6), state_at(k * 1e-6 + 0.75e-6))
            idac[inside] += follow.get(pair, 0.0)
    if settling:
        amplitude, until = settling
        idac += np.where((time > idac_at) & (time < until), amplitude, 0.0)
    source = np.where(time > 8e-6, 2e-6, 0.0)
    sink = np.where(time > 7e-6, 2e-6, 0.0)
    top = np.where(time > top_at, 1.0466, 0.9) + 1e-3 * np.sin(2 * np.pi * time / 1e-6)
    reset = np.where((time > pd_at) & (time > release_at), 0.0, 1.8)
    pd = np.where(time < pd_at, 1.8, 0.0)
    columns = []
    for values in (idac, source, sink, top, reset, pd, fb_en, fb_src, bit):
        columns += [time, values]
    np.savetxt(run / "wake.data", np.column_stack(columns))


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


FOLLOW = {(1, 1): 25e-9, (1, 2): -30e-9, (2, 1): 15e-9, (0, 1): -5e-9}


def test_wake_ignores_the_decision_following_ripple(tmp_path):
    write_wake_run(tmp_path, follow=FOLLOW)
    assert posts.wake_figures(tmp_path)["wakeup_us"] == pytest.approx(18.0, abs=0.01)


def test_wake_sees_a_settling_error_inside_the_ripple(tmp_path):
    # 15 nA is inside the ripple's 55 nA span but outside 10 nA of each state's own mean
    write_wake_run(tmp_path, follow=FOLLOW, settling=(15e-9, 41.0e-6))
    result = posts.wake_figures(tmp_path)
    assert result["settled_us"] == pytest.approx(36.0, abs=0.01)
    assert result["wakeup_us"] == pytest.approx(37.0, abs=0.01)
    write_wake_run(tmp_path, follow=FOLLOW, settling=(-15e-9, 41.0e-6))
    assert posts.wake_figures(tmp_path)["wakeup_us"] == pytest.approx(37.0, abs=0.01)


def test_wake_never_settled_fails(tmp_path):
    write_wake_run(tmp_path, settling=(40e-9, 150.5e-6))
    with pytest.raises(posts.PostError, match="not settled"):
        posts.wake_figures(tmp_path)


def test_wake_run_too_short_fails(tmp_path):
    write_wake_run(tmp_path, stop=160e-6)
    with pytest.raises(posts.PostError, match="150 cycles"):
        posts.wake_figures(tmp_path)


def test_wake_without_a_recurring_state_fails(tmp_path):
    # the tail's first half only sinks and its second half only sources
    write_wake_run(tmp_path, pattern="1" * 149 + "0" * 51)
    with pytest.raises(posts.PostError, match="recurs"):
        posts.wake_figures(tmp_path)


def test_wake_with_missing_column_fails(tmp_path):
    write_wake_run(tmp_path)
    data = np.loadtxt(tmp_path / "wake.data")
    np.savetxt(tmp_path / "wake.data", data[:, :16])
    with pytest.raises(BitstreamError, match="columns"):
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
