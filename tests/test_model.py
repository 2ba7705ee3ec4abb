"""Known answers of the Python model."""

import json

import numpy as np
import pytest

from bessel import waves
from model import characterise, effects, ladder, netlist, spice, sweeps
from model.filter import noise_band, product
from model.params import ParameterError, read

MODE_DECKS = ["benches/hd.sp", "benches/model/node.sp", "benches/model/ladder.sp",
              "benches/nodeloop.sp"]


def test_ideal_ladder_is_bessel_thomson():
    print("ideal ladder: characteristic polynomial against the fourth-order Bessel polynomial")
    a, b, c = ladder.prototype_state_space()
    poly = np.poly(a).real
    bessel = ladder.bessel_polynomial(4)
    assert list(bessel) == [1, 10, 45, 105, 105]
    scale = poly[1] / bessel[1]
    for power in range(2, 5):
        assert poly[power] / scale**power == pytest.approx(bessel[power], rel=2e-3)


def test_ideal_ladder_gain_and_corner():
    a, b, c = ladder.prototype_state_space()
    dc = ladder.state_space_response(a, b, c, [1e-6])[0]
    corner = ladder.state_space_response(a, b, c, [1.0])[0]
    assert dc.real == pytest.approx(0.5, rel=1e-6)
    assert 20 * np.log10(abs(corner / dc)) == pytest.approx(-3.01, abs=0.02)


def test_known_cubic_gives_known_hd3():
    print("pure cubic i = v + c3 v^3: HD3 = c3 V^2 / 4")
    c3, amplitude, cycles, points = -0.05, 0.3, 4, 256
    t = np.arange(points) / points * cycles
    v = amplitude * np.cos(2 * np.pi * t)
    spectrum = np.abs(np.fft.rfft(v + c3 * v**3))
    measured = spectrum[3 * cycles] / spectrum[cycles]
    exact = abs(c3) * amplitude**2 / 4 / (1 + 0.75 * c3 * amplitude**2)
    assert measured == pytest.approx(exact, rel=1e-9)

    signal = {1.0: np.array([amplitude + 0j])}
    third = product(product(signal, signal), signal)
    assert abs(c3 * third[3.0][0]) / amplitude == pytest.approx(abs(c3) * amplitude**2 / 4)
    assert third[1.0][0] == pytest.approx(0.75 * amplitude**3)


def test_product_gives_two_tone_im3():
    first, second = 0.2 * np.exp(0.3j), 0.1 * np.exp(-1.1j)
    signal = {10.0: np.array([first]), 11.0: np.array([second])}
    cube = product(product(signal, signal), signal)
    assert cube[9.0][0] == pytest.approx(0.75 * first**2 * np.conj(second))

    # check against the time domain
    t = np.arange(1000) / 1000
    v = (first * np.exp(2j * np.pi * 10 * t)).real + (second * np.exp(2j * np.pi * 11 * t)).real
    bins = np.fft.fft(v**3) * 2 / len(t)
    assert bins[9] == pytest.approx(cube[9.0][0], abs=1e-12)


def test_short_channel_hd3_matches_the_law():
    print("eq. 13 against a DFT of the mobility-degradation law")
    beta, vov, theta, peak, points = 1e-3, 0.36, 0.4, 0.05, 512
    vd = peak * np.cos(2 * np.pi * np.arange(points) / points)
    current = effects.law(vov + vd / 2, beta, theta) - effects.law(vov - vd / 2, beta, theta)
    spectrum = np.abs(np.fft.rfft(current))
    assert spectrum[3] / spectrum[1] == pytest.approx(
        effects.short_channel_hd3(peak, vov, theta), rel=0.01)
    c3 = effects.cubic_coefficient(vov, theta)
    assert abs(c3) * peak**2 / 4 == pytest.approx(effects.short_channel_hd3(peak, vov, theta))


def test_added_conductance_lowers_the_common_mode_impedance():
    print("common-mode network: a conductance added at a node lowers it to Z / (1 + G Z)")
    w = 2 * np.pi * 20e6
    bare_admittance = np.array([[60e-6 + 1j * w * 2e-12, -15e-6],
                                [-20e-6, 50e-6 + 1j * w * 2e-12]])
    bare = np.linalg.inv(bare_admittance)

    # one node's conductance alone
    conductance = 470e-6
    impedance = np.linalg.inv(bare_admittance + np.diag([conductance, 0]))
    assert impedance[0, 0] == pytest.approx(bare[0, 0] / (1 + conductance * bare[0, 0]))
    assert ladder.added_admittance(impedance, bare) == pytest.approx([conductance, 0], abs=1e-12)

    # both nodes' conductances at once, which the diagonals alone do not give back
    conductances = np.array([470e-6, 510e-6])
    impedance = np.linalg.inv(bare_admittance + np.diag(conductances))
    assert ladder.added_admittance(impedance, bare) == pytest.approx(conductances, rel=1e-9)
    assert abs(1 / impedance[0, 0] - 1 / bare[0, 0] - conductances[0]) > 1e-7


def test_driver_fit_recovers_the_law():
    gate = np.linspace(0.7, 1.2, 201)
    current = effects.law(gate - 0.58, 1.1e-3, 0.35)
    fit = characterise.fit_driver(gate, current, 0.95)
    assert fit["vt"] == pytest.approx(0.58, abs=1e-3)
    assert fit["beta"] == pytest.approx(1.1e-3, rel=0.01)
    assert fit["theta"] == pytest.approx(0.35, rel=0.02)


def test_couplings_follow_the_ladder():
    print("couplings read from the filter netlist")
    found = {c.name: c for c in netlist.couplings()}
    assert (found["Xin"].source, found["Xin"].target, found["Xin"].sign) == (0, 1, 1)
    assert (found["Xg21"].source, found["Xg21"].target, found["Xg21"].sign) == (2, 1, -1)
    assert (found["Xnode3"].source, found["Xnode3"].target, found["Xnode3"].sign) == (3, 2, -1)
    assert (found["Xnode4"].source, found["Xnode4"].target, found["Xnode4"].sign) == (4, 3, -1)
    assert found["Xg34"].size == pytest.approx(6.252)
    assert {r.name for r in netlist.terminations()} == {"XR11p", "XR11n", "XR44"}


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="No such file"):
        read(tmp_path / "params.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt", "code": 4,')
    with pytest.raises(ParameterError, match="not a parameter file"):
        read(path)


def test_incomplete_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"corner": "tt", "temperature_c": 27, "code": 4}))
    with pytest.raises(ParameterError, match="no transistor"):
        read(path)


def test_surface_fit_recovers_a_known_polynomial():
    vd, vo = np.meshgrid(np.linspace(-0.3, 0.3, 31), np.linspace(-0.3, 0.3, 31))
    vd, vo = vd.ravel(), vo.ravel()
    common = 2e-5 * vd**2 - 9e-5 * vd * vo + 3e-7 * vo**2
    difference = 2e-3 * vd - 1.3e-4 * vo - 2.4e-4 * vd**3 - 4e-5 * vd**2 * vo
    fit = characterise.fit_surface(vd, vo, common, difference)
    assert fit["common_11"] == pytest.approx(-9e-5, rel=1e-6)
    assert fit["common_20"] == pytest.approx(2e-5, rel=1e-6)
    assert fit["difference_10"] == pytest.approx(2e-3, rel=1e-6)
    assert fit["difference_21"] == pytest.approx(-4e-5, rel=1e-6)


def test_tone_runs_read_a_known_square_and_cube(tmp_path):
    print("block transients: square-law and cube coefficients of known signals")
    names = characterise.deck_tones("benches/model/ota.sp")
    for name in names:
        tone = float(name)
        time = np.linspace(2 / tone, 6.5 / tone, 2000)
        drive = 0.15 * np.sin(2 * np.pi * tone * time)
        common = 3e-5 * drive**2
        difference = 1e-3 * drive - 2e-4 * drive**3
        rows = np.column_stack([time, drive, common, difference])
        np.savetxt(tmp_path / f"tone_{name}.dat", rows)
    found = characterise.tone_runs(tmp_path, names)
    assert np.allclose(found["square_common"], 3e-5, rtol=1e-3)
    assert np.allclose(found["cube_difference"], -2e-4, rtol=1e-3)


def test_intermodulation_refuses_a_product_at_or_below_zero():
    from model.filter import Filter
    with pytest.raises(ValueError, match="not above 0 Hz"):
        Filter.intermodulation(object(), 1e6, 2e6, 0.075)


def test_block_decks_name_their_tones():
    print("block decks: the tones of their transients, read from their foreach lines")
    for deck in ("benches/model/ota.sp", "benches/model/node.sp"):
        tones = [float(name) for name in characterise.deck_tones(deck)]
        print(f"  {deck}: {tones[0] / 1e6:g} to {tones[-1] / 1e6:g} MHz")
        assert tones == sorted(tones) and 10e6 in tones


def test_every_deck_of_a_mode_takes_it():
    print("decks run in a mode: the mode parameter reaches each of them")
    for deck in MODE_DECKS:
        lines = spice.inline(spice.ROOT / deck, characterise.CELLS, {"mode": 1})
        modes = [line for line in lines if line.startswith(".param mode=")]
        print(f"  {deck}: {modes}")
        assert modes == [".param mode=1"]
        assert any(line.startswith(".param target=") for line in lines)


def write_hd_run(folder, target, third):
    """An hd run folder: target.txt, and hd.dat with a tone at target / 4 and its third
    harmonic `third` times its level."""
    tone = target / 4
    (folder / "target.txt").write_text(f"{target:e}\n")
    time = np.arange(0.79e-6, 0.8e-6 + 8 / tone, 0.2e-9)
    phase = 2 * np.pi * tone * time
    output = 0.15 * np.cos(phase) + 0.15 * third * np.cos(3 * phase)
    modes = [0.9 + 1e-3 * node * np.cos(2 * phase) for node in range(1, 5)]
    reference = np.full_like(time, 0.9)
    np.savetxt(folder / "hd.dat", np.column_stack([time, output, *modes, reference]))


def test_reference_takes_the_tone_of_its_mode(tmp_path):
    print("transistor reference: the tone is a quarter of the target that the run folder holds")
    for target in (40e6, 70e6):
        folder = tmp_path / f"target_{target:g}"
        folder.mkdir()
        write_hd_run(folder, target, 10 ** (-50 / 20))
        found = characterise.reference(folder, 5)
        print(f"  target {target / 1e6:g} MHz: tone {found['tone_hz'] / 1e6:g} MHz, "
              f"HD3 {found['hd3_dbc']:.2f} dBc")
        assert found["tone_hz"] == target / 4
        assert found["hd3_dbc"] == pytest.approx(-50, abs=0.01)
        assert found["fundamental_v"] == pytest.approx(0.15, rel=1e-3)
        assert found["cm_2f_v"] == pytest.approx([1e-3, 2e-3, 3e-3, 4e-3], rel=1e-2)


def test_reference_without_a_target_fails(tmp_path):
    write_hd_run(tmp_path, 70e6, 0.01)
    (tmp_path / "target.txt").unlink()
    with pytest.raises(waves.WaveError, match="target.txt"):
        characterise.reference(tmp_path, 5)


def test_records_scale_with_the_cutoff():
    print("records: 1 to 20 MHz in mode 0, up to f2 / 2 in mode 1, and the noise band with them")
    tones, spacing = sweeps.frequencies(40e6)
    assert list(tones) == [step * 1e6 for step in range(1, 21)] and spacing == 1e6
    assert noise_band(40e6) == (1e3, 100e6)
    tones, spacing = sweeps.frequencies(70e6)
    assert tones[0] == 1.75e6 and tones[-1] == 70e6 / 2 and spacing == 1.75e6
    assert noise_band(70e6) == (1e3, 175e6)


# Device sizes of the unit CMFF OTA, read from its netlist

def test_size_expressions():
    print("{size*pwidth} at the unit size, and a number with an exponent")
    values = {"size": 1.0, "pwidth": 2.73}
    assert netlist.evaluate("{size*pwidth}", values) == pytest.approx(2.73)
    assert netlist.evaluate("{2*(size*pwidth+0.29)}", values) == pytest.approx(6.04)
    assert netlist.evaluate("{1e-3*size}", values) == pytest.approx(1e-3)
    assert netlist.evaluate("0.6", values) == pytest.approx(0.6)


def test_size_expressions_refuse_unknown_names():
    with pytest.raises(netlist.NetlistError, match="unknown parameter nwidth"):
        netlist.evaluate("{size*nwidth}", {"size": 1.0})
    with pytest.raises(netlist.NetlistError, match="not arithmetic"):
        netlist.evaluate("{size;2}", {"size": 1.0})


def test_unit_cmff_devices_take_the_default_sizes():
    devices = characterise.devices()
    assert devices["xdrvp"]["w"] == pytest.approx(1.0) and devices["xdrvp"]["l"] == pytest.approx(1.0)
    assert devices["xmirp"]["w"] == pytest.approx(2.73) and devices["xmirp"]["fingers"] == 8


def test_input_ota_fingers_reach_its_block():
    print("the input OTA's own finger sizes, and its devices from them")
    couplings = {coupling.name: coupling for coupling in netlist.couplings()}
    fingers = dict(couplings["Xin"].fingers)
    assert fingers["nlength"] == pytest.approx(2.0) and fingers["pwidth"] == pytest.approx(5.46)
    assert couplings["Xg34"].fingers == ()
    devices = characterise.devices(fingers=couplings["Xin"].fingers)
    assert devices["xdetp"]["l"] == pytest.approx(2.0)
    assert devices["xdetload"]["w"] == pytest.approx(5.46)
    assert devices["xsinkp"]["w"] == pytest.approx(0.886)
