"""Tests of the S-parameter figures"""

import numpy as np
import pytest

from lograd import sparams

FREQ = np.array([1e9, 2e9, 3e9])
R = 1 / np.sqrt(2)


def three_port(matrix):
    return np.repeat(np.array(matrix, dtype=complex)[None], len(FREQ), axis=0)


def write_wrdata(path, freq, s):
    # Lay out the file as ngspice wrdata does: frequency, real, imaginary per vector
    columns = []
    ports = s.shape[1]
    for i in range(ports):
        for j in range(ports):
            columns += [freq, s[:, i, j].real, s[:, i, j].imag]
    np.savetxt(path, np.column_stack(columns))


def mixed(s):
    return sparams.mixed_mode(sparams.network(FREQ, s))


def test_ideal_balun_gives_known_modes():
    print("ideal balun: differential passes, common mode reflects")
    s = three_port([[0.5, 0.5, R], [0.5, 0.5, -R], [R, -R, 0]])
    m = mixed(s)
    d = sparams.two_port(m, "d")
    c = sparams.two_port(m, "c")
    assert np.allclose(d[:, 1, 0], 1)
    assert np.allclose(d[:, 0, 0], 0)
    assert np.allclose(c[:, 1, 0], 0)
    assert np.allclose(abs(c[:, 0, 0]), 1)
    assert np.allclose(m.z0[0], [50, 12.5, 50])


def test_swapped_balun_moves_gain_to_common_mode():
    print("balun with both outputs in phase: no differential gain")
    s = three_port([[0.5, -0.5, R], [-0.5, 0.5, R], [R, R, 0]])
    m = mixed(s)
    assert np.allclose(sparams.two_port(m, "d")[:, 1, 0], 0)
    assert np.allclose(abs(sparams.two_port(m, "c")[:, 1, 0]), 1)


def test_mixed_mode_matches_hand_formula():
    print("random three-port against the textbook conversion")
    rng = np.random.default_rng(7)
    s = three_port(0.3 * (rng.normal(size=(3, 3)) + 1j * rng.normal(size=(3, 3))))
    m = mixed(s)
    s31, s32, s13, s23 = s[:, 2, 0], s[:, 2, 1], s[:, 0, 2], s[:, 1, 2]
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    assert np.allclose(m.s[:, 2, 0], (s31 - s32) / np.sqrt(2))
    assert np.allclose(m.s[:, 0, 2], (s13 - s23) / np.sqrt(2))
    assert np.allclose(m.s[:, 2, 1], (s31 + s32) / np.sqrt(2))
    assert np.allclose(m.s[:, 0, 0], (s11 - s12 - s21 + s22) / 2)
    assert np.allclose(m.s[:, 1, 1], (s11 + s12 + s21 + s22) / 2)


def test_mu_of_matched_attenuator():
    print("matched 6 dB attenuator: mu = 1/a^2")
    a = 0.5
    s = np.repeat(np.array([[0, a], [a, 0]], dtype=complex)[None], 3, axis=0)
    assert np.allclose(sparams.mu(s), 1 / a**2)


def test_mu_of_unstable_two_port():
    print("two-port with gain and feedback: mu below 1")
    s = np.array([[[0.5, 0.5], [3.0, 0.5]]], dtype=complex)
    delta = 0.25 - 1.5
    expected = (1 - 0.25) / (abs(0.5 - 0.5 * delta) + 1.5)
    value = sparams.mu(s)[0]
    assert value == pytest.approx(expected)
    assert value < 1


def test_mu_sees_output_side():
    print("mu changes with the output reflection, not only the input")
    base = np.array([[[0.2, 0.01], [2.0, 0.2]]], dtype=complex)
    worse = base.copy()
    worse[0, 1, 1] = 0.9
    assert sparams.mu(worse)[0] < sparams.mu(base)[0] - 0.3


def test_gain_at_frequency_interpolates():
    print("gain between sweep points, and outside the sweep")
    trace = np.array([1.0, 3.0, 5.0], dtype=complex)
    assert sparams.at_frequency(FREQ, trace, 2.5e9) == pytest.approx(4.0)
    assert sparams.db(sparams.at_frequency(FREQ, trace, 1e9)) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        sparams.at_frequency(FREQ, trace, 6e9)


def test_gain_steps_in_code_order():
    print("gain steps from unequal gains, given in either order")
    gains = {"000": -60.0, "001": 1.0, "010": 6.0, "011": 9.5, "100": 12.0, "101": 13.5, "110": 15.0, "111": 16.0}
    expected = [5.0, 3.5, 2.5, 1.5, 1.5, 1.0]
    assert sparams.gain_steps(gains) == pytest.approx(expected)
    reversed_order = dict(reversed(list(gains.items())))
    assert sparams.gain_steps(reversed_order) == pytest.approx(expected)
    falling = {code: -gain for code, gain in gains.items()}
    assert sparams.gain_steps(falling) == pytest.approx([-step for step in expected])


def test_gain_steps_need_every_code():
    print("a missing code fails")
    with pytest.raises(ValueError):
        sparams.gain_steps({"001": 1.0, "010": 2.0})


def test_read_wrdata_round_trip(tmp_path):
    print("wrdata layout read back")
    s = three_port([[0.1 + 0.2j, 0.3, 0.4j], [0.5, 0.6, 0.7], [0.8, -0.9j, 0.05]])
    path = tmp_path / "sparam_111.txt"
    write_wrdata(path, FREQ, s)
    freq, read = sparams.read_wrdata(path)
    assert np.allclose(freq, FREQ)
    assert np.allclose(read, s)
    assert read[0, 2, 1] == pytest.approx(-0.9j)


def test_read_wrdata_missing_file(tmp_path):
    print("missing file fails")
    with pytest.raises(FileNotFoundError):
        sparams.read_wrdata(tmp_path / "none.txt")


def test_read_wrdata_garbled_file(tmp_path):
    print("garbled and truncated files fail")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e9 0.5 nonsense\n2e9 0.1 0.2\n")
    with pytest.raises(ValueError):
        sparams.read_wrdata(garbled)

    short = tmp_path / "short.txt"
    s = three_port(np.eye(3) * 0.5)
    write_wrdata(short, FREQ, s)
    table = np.loadtxt(short)
    np.savetxt(short, table[:, :-3])
    with pytest.raises(ValueError):
        sparams.read_wrdata(short)

    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        sparams.read_wrdata(empty)
