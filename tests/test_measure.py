"""Known-answer tests of the measurement code."""

import math
import shutil

import numpy as np
import pytest

from bessel import post, response, settle, spectrum, waves

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# Spectral figures

def tone(count, cycles, harmonics):
    """A record of `cycles` periods with harmonic amplitudes given in dBc and arbitrary phases."""
    phase = 2 * np.pi * cycles * np.arange(count) / count
    signal = 0.15 * np.sin(phase + 0.3) + 0.9
    for order, level in harmonics.items():
        signal += 0.15 * 10 ** (level / 20) * np.sin(order * phase + 0.7 * order)
    return signal


def test_harmonics_known_levels():
    print("tone with HD2 -52 dBc and HD3 -41 dBc")
    record = tone(1024, 8, {2: -52.0, 3: -41.0})
    assert spectrum.harmonic_dbc(record, 8, 2) == pytest.approx(-52.0, abs=0.01)
    assert spectrum.harmonic_dbc(record, 8, 3) == pytest.approx(-41.0, abs=0.01)


def test_harmonics_peak_amplitude():
    levels = spectrum.amplitudes(tone(1024, 8, {}), 8, 3)
    assert levels[0] == pytest.approx(0.15, rel=1e-9)
    assert levels[1] < 1e-12 and levels[2] < 1e-12


def test_harmonics_not_swapped():
    record = tone(1024, 8, {2: -60.0, 3: -45.0})
    assert spectrum.harmonic_dbc(record, 8, 2) < spectrum.harmonic_dbc(record, 8, 3) - 10


def test_window_edge_matters():
    # One sample too many in the window smears the tone into its harmonics
    time = np.linspace(0, 1e-6, 20001)
    value = 0.15 * np.sin(2 * np.pi * 10e6 * time) + 0.02 * np.sin(2 * np.pi * 20e6 * time)
    exact = spectrum.resample(time, value, 0.1e-6, 0.8e-6, 1024)
    assert spectrum.harmonic_dbc(exact, 8, 2) == pytest.approx(20 * math.log10(0.02 / 0.15), abs=0.02)
    skewed = spectrum.resample(time, value, 0.1e-6, 0.8e-6 * 1.01, 1024)
    assert abs(spectrum.harmonic_dbc(skewed, 8, 3) - spectrum.harmonic_dbc(exact, 8, 3)) > 6


def test_resample_outside_record():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        spectrum.resample(time, time, 0.5e-6, 0.8e-6, 64)


def test_tone_ratio():
    count = 2000
    phase = 2 * np.pi * np.arange(count) / count
    record = 0.1 * np.sin(5 * phase) + 0.0025 * np.cos(80 * phase + 1)
    assert spectrum.tone_ratio_db(record, 5, 80) == pytest.approx(20 * math.log10(0.025), abs=1e-6)
    assert spectrum.tone_ratio_db(record, 80, 5) == pytest.approx(-20 * math.log10(0.025), abs=1e-6)


# AC figures

def first_order(corner=40e6):
    frequency = np.logspace(5, 9, 401)
    return frequency, 1 / (1 + 1j * frequency / corner)


def test_corner_frequency():
    frequency, gain = first_order()
    assert response.corner_frequency(frequency, gain) == pytest.approx(40e6, rel=1e-3)


def test_corner_frequency_needs_a_drop():
    frequency, gain = first_order(10e9)
    with pytest.raises(ValueError):
        response.corner_frequency(frequency, gain)


def test_group_delay_deviation():
    # A pole at 40 MHz: delay is tau / (1 + (f / fc)^2), half of DC at 40 MHz
    frequency, gain = first_order()
    tau = 1 / (2 * np.pi * 40e6)
    middle, delay = response.group_delay(frequency, gain)
    assert delay[0] == pytest.approx(tau, rel=1e-3)
    assert response.delay_deviation_pct(frequency, gain, 1e6, 40e6) == pytest.approx(50, abs=1)
    assert response.delay_deviation_pct(frequency, gain, 1e6, 10e6) == pytest.approx(100 * (1 - 1 / 1.0625), abs=0.3)


def test_group_delay_read_at_the_top_edge():
    # A pole at 100 MHz: the delay falls as 1 / (1 + (f / fc)^2), so its deviation peaks at the
    # band's top edge, 40 MHz, where it is 1 - 1 / 1.16. On 100 points a decade from 100 kHz the
    # last midpoint inside the band is 39.36 MHz, which reads 13.41 % in place of 13.79 %.
    frequency, gain = first_order(100e6)
    exact = 100 * (1 - 1 / 1.16)
    assert response.delay_deviation_pct(frequency, gain, 1e6, 40e6) == pytest.approx(exact, abs=0.01)


def test_group_delay_band_between_two_midpoints():
    # A band narrower than the sweep's step holds no midpoint and is read from its edges alone
    frequency, gain = first_order(100e6)
    low, high = 20.1e6, 20.15e6
    exact = 100 * (1 - 1 / (1 + (high / 100e6) ** 2))
    assert response.delay_deviation_pct(frequency, gain, low, high) == pytest.approx(exact, abs=0.01)


def test_group_delay_band_outside_the_sweep():
    frequency, gain = first_order()
    with pytest.raises(ValueError):
        response.delay_deviation_pct(frequency, gain, 1e6, 2e9)


def test_group_delay_refuses_inverted_delay():
    frequency, gain = first_order()
    with pytest.raises(ValueError):
        response.delay_deviation_pct(frequency, np.conj(gain), 1e6, 40e6)


def test_best_code_both_orders():
    print("best code from unequal corners, listed in both orders")
    corners = {0: 31e6, 1: 35e6, 2: 38.5e6, 3: 42e6, 4: 46e6}
    assert response.best_code(corners, 40e6) == 2
    assert response.best_code(dict(reversed(list(corners.items()))), 40e6) == 2
    assert response.best_code({5: 40.5e6, 4: 39.0e6}, 40e6) == 5
    assert response.best_code({4: 39.0e6, 5: 40.5e6}, 40e6) == 5


def test_worst_both_orders():
    assert response.worst([-47.0, -41.5, -52.0]) == -41.5
    assert response.worst([-52.0, -41.5, -47.0]) == -41.5
    assert response.worst([63.0, 48.0, 71.0], limit_is_max=False) == 48.0
    assert response.worst([71.0, 48.0, 63.0], limit_is_max=False) == 48.0


# Settle time

def power_up(settle_at, length=3e-6, points=3001):
    time = np.linspace(0, length, points)
    on = time >= settle_at
    current = np.where(on, 7.5e-6, 7.5e-6 * time / settle_at)
    vcm = np.where(on, 0.95, 0.95 * time / settle_at)
    modes = [vcm + np.where(on, 0.005, 0.3)] * 4
    return time, current, vcm, modes


def test_settle_time():
    time, current, vcm, modes = power_up(0.6e-6)
    assert settle.settle_time(time, current, vcm, modes, 1.8) == pytest.approx(0.6e-6, abs=2e-9)


def test_settle_time_one_late_node():
    time, current, vcm, modes = power_up(0.4e-6)
    late = vcm + np.where(time >= 0.9e-6, -0.01, -0.05)
    assert settle.settle_time(time, current, vcm, modes[:3] + [late], 1.8) == pytest.approx(0.9e-6, abs=2e-9)


def test_settle_time_dead_bias():
    time = np.linspace(0, 3e-6, 301)
    zero = np.zeros_like(time)
    assert settle.settle_time(time, zero, zero, [zero] * 4, 1.8) == 99


def test_settle_time_unsettled_at_end():
    time, current, vcm, modes = power_up(0.5e-6)
    modes = modes[:3] + [vcm + 0.05]
    assert settle.settle_time(time, current, vcm, modes, 1.8) == 99


def startup_record(folder, stage_at, stage_level):
    """Write both ramps of the startup deck: the main bias settles at 0.6 us after the fast
    ramp, and the stages' reference reaches stage_level at stage_at."""
    for run, ramp in (("fast", 100e-9), ("slow", 1e-3)):
        time, current, vcm, modes = power_up(0.6e-6)
        stage = np.where(time >= stage_at, stage_level, stage_level * time / stage_at)
        columns = [time + ramp, current, vcm, *modes, -5.9e-3 * np.ones_like(time),
                   1.8 * np.ones_like(time), stage]
        np.savetxt(folder / f"startup_{run}.dat", np.column_stack(columns))
        (folder / f"startup_{run}.ramp").write_text(f"{ramp}\n")


def figures_of(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}


def test_startup_waits_for_the_stage_reference(tmp_path, capsys):
    print("main bias settled at 0.6 us after the ramp, stage reference at 0.8 us")
    startup_record(tmp_path, 0.8e-6, 0.71)
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    figures = figures_of(capsys)
    # within 10% of its final value at 0.72 us after the fast ramp's 0.1 us, later than the bias
    assert figures["settle_fast_us"] == pytest.approx(0.1 + 0.72, abs=0.01)
    assert figures["stage_ref_fast_v"] == pytest.approx(0.71)
    assert figures["settle_us"] == pytest.approx(0.82, abs=0.01)


def test_startup_with_the_stage_reference_off_has_not_settled(tmp_path, capsys):
    print("main bias settled, stage reference left at 20 mV")
    startup_record(tmp_path, 0.1e-6, 0.02)
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    figures = figures_of(capsys)
    assert figures["settle_fast_us"] == 99
    assert figures["settle_us"] == 99


# Files

def test_missing_file():
    with pytest.raises(waves.WaveError):
        waves.read_complex(CASES / "no_such_file.dat")


@pytest.mark.parametrize("name,columns", [("ac_extra_column.dat", 3), ("ac_not_finite.dat", 3),
                                          ("tran_with_header.dat", 2)])
def test_garbled_file(name, columns):
    with pytest.raises(waves.WaveError):
        waves.read_columns(CASES / name, columns)


def test_readable_file():
    time, value = waves.read_signal(CASES / "tran_three_rows.dat")
    assert list(value) == [0.9, 0.91, 0.9]


def test_post_fails_without_its_files(tmp_path, capsys):
    for bench in post.BENCHES:
        assert post.main(["post", bench, str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_post_fails_on_garbled_file(tmp_path):
    for code in range(8):
        shutil.copy(CASES / "ac_extra_column.dat", tmp_path / f"ac_code{code}.dat")
    assert post.main(["post", "ac", str(tmp_path)]) == 1


# Loop figures

def test_loop_gain_from_ideal_injections():
    # Where one injection sees an ideal source, the other ratio is the loop gain
    frequency = np.logspace(4, 9, 201)
    gain = 10 / (1 + 1j * frequency / 2e6) / (1 + 1j * frequency / 100e6)
    assert np.allclose(response.loop_gain(gain * 1e12, gain), gain, rtol=1e-4)
    assert np.allclose(response.loop_gain(gain, gain * 1e12), gain, rtol=1e-4)


def test_phase_margin_two_poles():
    # 10 / ((1 + s/p1)(1 + s/p2)): unity near 19.6 MHz, where the phase is -84.3 - 11.1 degrees
    frequency = np.logspace(4, 9, 2001)
    gain = 10 / (1 + 1j * frequency / 2e6) / (1 + 1j * frequency / 100e6)
    unity = frequency[np.argmin(np.abs(np.abs(gain) - 1))]
    expected = 180 - np.degrees(np.arctan(unity / 2e6) + np.arctan(unity / 100e6))
    assert response.phase_margin(frequency, gain) == pytest.approx(expected, abs=0.2)
    assert 80 < expected < 86


def test_phase_margin_past_minus_180():
    # 10 / (1 + s/p)^3 with p = 10 MHz: unity near 18.1 MHz, phase -184.8 degrees there
    frequency = np.logspace(4, 9, 2001)
    gain = 10 / (1 + 1j * frequency / 10e6) ** 3
    unity = 10e6 * np.sqrt(10 ** (2 / 3) - 1)
    expected = 180 - 3 * np.degrees(np.arctan(unity / 10e6))
    assert expected < 0
    assert response.phase_margin(frequency, gain) == pytest.approx(expected, abs=0.3)


def test_phase_margin_of_a_leading_crossing():
    # A loop whose phase leads at the crossing is as far from -180 degrees as one that lags by
    # as much
    frequency = np.logspace(4, 9, 2001)
    lag = 3 * np.exp(-1j * np.radians(30)) / (1 + 1j * frequency / 10e6)
    unity = 10e6 * np.sqrt(3 ** 2 - 1)
    expected = 180 - 30 - np.degrees(np.arctan(unity / 10e6))
    assert response.phase_margin(frequency, lag) == pytest.approx(expected, abs=0.3)
    leading = 3 * np.exp(1j * np.radians(30 + 90)) / (1 + 1j * frequency / 10e6)
    phase = 30 + 90 - np.degrees(np.arctan(unity / 10e6))
    assert response.phase_margin(frequency, leading) == pytest.approx(180 - phase, abs=0.3)


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(4, 9, 101)
    with pytest.raises(ValueError):
        response.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e6))


# Harmonic and common-mode figures of the hd bench

def hd_record(folder, offsets_mv, target=40e6, peak=0.15):
    """Write an hd.dat whose node common modes sit at the given offsets from a 0.9 V vcm."""
    tone = target / 4
    time = np.linspace(0, 0.8e-6 + 8 / tone, 8001)
    phase = 2 * np.pi * tone * time
    columns = [time, peak * np.sin(phase) + peak * 10 ** (-50 / 20) * np.sin(2 * phase)]
    for node, offset in enumerate(offsets_mv, 1):
        columns.append(0.9 + offset * 1e-3 + 0.002 * node * np.sin(phase))
    columns.append(np.full_like(time, 0.9))
    np.savetxt(folder / "hd.dat", np.column_stack(columns))
    (folder / "target.txt").write_text(f"{target:g}\n")


def hd_figures(folder, capsys):
    assert post.main(["post", "hd", str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}


def test_hd_common_mode_offsets(tmp_path, capsys):
    print("node common modes 12, -25, 7 and -18 mV from vcm")
    hd_record(tmp_path, [12, -25, 7, -18])
    figures = hd_figures(tmp_path, capsys)
    assert figures["hd2_dbc"] == pytest.approx(-50, abs=0.05)
    assert figures["cm2_dc_mv"] == pytest.approx(-25, abs=0.01)
    assert figures["cm3_f_mv"] == pytest.approx(6, abs=0.01)
    assert figures["inner_dc_mv"] == pytest.approx(25, abs=0.01)
    assert figures["out_dc_mv"] == pytest.approx(18, abs=0.01)


def test_hd_worst_inner_offset_both_orders(tmp_path, capsys):
    hd_record(tmp_path, [-31, 4, 9, 2])
    assert hd_figures(tmp_path, capsys)["inner_dc_mv"] == pytest.approx(31, abs=0.01)
    hd_record(tmp_path, [9, 4, -31, -2])
    figures = hd_figures(tmp_path, capsys)
    assert figures["inner_dc_mv"] == pytest.approx(31, abs=0.01)
    assert figures["out_dc_mv"] == pytest.approx(2, abs=0.01)


def test_hd_tone_of_the_second_cutoff(tmp_path, capsys):
    print("mode 1: a 70 MHz target puts the tone at 17.5 MHz")
    hd_record(tmp_path, [3, 2, 1, 4], target=70e6)
    figures = hd_figures(tmp_path, capsys)
    assert figures["hd2_dbc"] == pytest.approx(-50, abs=0.05)
    assert figures["out_mvpp"] == pytest.approx(300, abs=0.5)


def test_hd_level_error(tmp_path, capsys):
    print("outputs of 297 and 306 mVpp, 1% and 2% from 300 mVpp, in both orders")
    for peak, error in ((0.1485, 1.0), (0.153, 2.0), (0.1485, 1.0)):
        hd_record(tmp_path, [1, 2, 3, 4], peak=peak)
        figures = hd_figures(tmp_path, capsys)
        assert figures["out_mvpp"] == pytest.approx(2e3 * peak, abs=0.05)
        assert figures["level_error_pct"] == pytest.approx(error, abs=0.02)


def test_hd_refuses_a_record_without_its_target(tmp_path):
    hd_record(tmp_path, [1, 2, 3, 4])
    (tmp_path / "target.txt").unlink()
    assert post.main(["post", "hd", str(tmp_path)]) == 1


def test_hd_refuses_missing_reference(tmp_path):
    hd_record(tmp_path, [1, 2, 3, 4])
    data = np.loadtxt(tmp_path / "hd.dat")
    np.savetxt(tmp_path / "hd.dat", data[:, :-1])
    assert post.main(["post", "hd", str(tmp_path)]) == 1


# Common-mode loop figures of the cmloop bench

def cmloop_record(folder, code):
    """Write the injection files of four equal loops and the trim code that the deck found."""
    frequency = np.logspace(4, np.log10(2e9), 361)
    gain = 10 / (1 + 1j * frequency / 2e6) / (1 + 1j * frequency / 100e6)
    node_side = np.ones_like(gain)
    into_node = 1 / (1 + 1e9 * gain)
    for node in range(1, 5):
        np.savetxt(folder / f"cm{node}_v.dat", np.column_stack(
            [frequency, node_side.real, node_side.imag, (-gain).real, (-gain).imag]))
        np.savetxt(folder / f"cm{node}_i.dat", np.column_stack([frequency, into_node.real, into_node.imag]))
    # the common-mode stages' loops: 4 / (1 + s / 1 MHz) at nodes 1 to 3, and at node 4 a loop
    # whose gain never reaches one
    for node, stage in ((1, 4), (2, 4), (3, 4), (4, 0.5)):
        loop = stage / (1 + 1j * frequency / 1e6)
        np.savetxt(folder / f"cmq{node}_v.dat", np.column_stack(
            [frequency, node_side.real, node_side.imag, (-loop).real, (-loop).imag]))
        into = 1 / (1 + 1e9 * loop)
        np.savetxt(folder / f"cmq{node}_i.dat", np.column_stack([frequency, into.real, into.imag]))
    if code is not None:
        (folder / "code.txt").write_text(f"{code}\n")
    return frequency, gain


def test_cmloop_figures_at_the_trimmed_code(tmp_path, capsys):
    print("four loops 10 / ((1 + s/2 MHz)(1 + s/100 MHz)) measured at code 5")
    frequency, gain = cmloop_record(tmp_path, 5)
    assert post.main(["post", "cmloop", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}
    assert figures["code"] == 5
    assert figures["t1_dc"] == pytest.approx(10, rel=1e-3)
    assert figures["t4_20mhz"] == pytest.approx(abs(10 / (1 + 10j) / (1 + 0.2j)), rel=1e-2)
    assert figures["pm_deg"] == pytest.approx(response.phase_margin(frequency, gain), abs=1e-3)
    assert 80 < figures["pm3_deg"] < 86
    # a single-pole stage loop of DC gain 4 crosses at sqrt(15) MHz with 180 - atan(sqrt(15))
    # degrees; node 4's has no crossover, only a peak
    assert figures["pmq1_deg"] == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(15))), abs=0.2)
    assert figures["tq4_peak"] == pytest.approx(0.5, rel=1e-3)
    assert "pmq4_deg" not in figures


@pytest.mark.parametrize("code", [None, 8, "x"])
def test_cmloop_refuses_a_missing_or_bad_code(tmp_path, capsys, code):
    cmloop_record(tmp_path, code)
    assert post.main(["post", "cmloop", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


# Mode change

def modechange_record(folder, settle_up, settle_down, end_offset=0.0):
    """Write a modechange.dat whose output common mode leaves vcm by 100 mV at each edge."""
    time = np.linspace(0, 2.9e-6, 5801)
    step = ((time > 0.5e-6) & (time < 1.7e-6)).astype(float)
    output = np.full_like(time, 0.9)
    for edge, settle_time in ((0.5e-6, settle_up), (1.7e-6, settle_down)):
        kick = (time >= edge) & (time < edge + settle_time)
        output[kick] += 0.1
    output[time > 2.8e-6] += end_offset
    inner = np.column_stack([output] * 3)
    columns = [time, output, *inner.T, np.full_like(time, 0.9), step]
    np.savetxt(folder / "modechange.dat", np.column_stack(columns))


def test_modechange_settles_after_each_edge(tmp_path, capsys):
    print("100 mV for 0.2 us after the rising edge and 0.5 us after the falling one")
    modechange_record(tmp_path, 0.2e-6, 0.5e-6)
    assert post.main(["post", "modechange", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}
    assert figures["settle_up_us"] == pytest.approx(0.2, abs=0.002)
    assert figures["settle_down_us"] == pytest.approx(0.5, abs=0.002)
    assert figures["settle_us"] == pytest.approx(0.5, abs=0.002)
    assert figures["peak_up_mv"] == pytest.approx(100, abs=0.1)


def test_modechange_still_out_at_the_end_has_not_settled(tmp_path, capsys):
    modechange_record(tmp_path, 0.1e-6, 0.1e-6, end_offset=0.05)
    assert post.main(["post", "modechange", str(tmp_path)]) == 0
    assert "settle_us = 99" in capsys.readouterr().out
