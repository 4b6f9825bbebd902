"""S-parameter figures of the amplifier"""

import math
import warnings
from pathlib import Path

import numpy as np
import skrf

# single-ended reference impedances of rf_p, rf_n and the antenna port
Z0_PORTS = (25.0, 25.0, 50.0)
CODES = [f"{code:03b}" for code in range(8)]


def read_wrdata(path, ports=3):
    """Read an ngspice wrdata file of S_i_j (row-major) into frequency and S arrays."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no S-parameter file {path}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"unreadable S-parameter file {path}: {error}") from error
    columns = 3 * ports * ports
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise ValueError(f"{path}: expected {columns} columns and several rows, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")

    # Each vector comes as frequency, real, imaginary.
    freq = table[:, 0]
    for k in range(ports * ports):
        if not np.allclose(table[:, 3 * k], freq):
            raise ValueError(f"{path}: frequency columns disagree")
    if np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequency does not rise")
    s = table[:, 1::3] + 1j * table[:, 2::3]
    return freq, s.reshape(len(freq), ports, ports)


def network(freq, s, z0=Z0_PORTS, name="amplifier"):
    """Single-ended scikit-rf network from arrays."""
    frequency = skrf.Frequency.from_f(freq, unit="hz")
    # Give z0 for every frequency: a bare list is read per frequency when there
    # are as many points as ports.
    impedances = np.tile(np.array(z0, dtype=float), (len(freq), 1))
    return skrf.Network(frequency=frequency, s=s, z0=impedances, name=name)


def mixed_mode(net):
    """Turn ports 1 and 2 into a differential and a common-mode port.

    Port order of the result: differential, common mode, port 3. The
    differential mode is referenced to twice and the common mode to half
    the single-ended impedance (50 and 12.5 ohm for two 25 ohm halves).
    """
    mixed = net.copy()
    mixed.se2gmm(p=1)
    return mixed


def two_port(mixed, mode):
    """Two-port S array from the differential ('d') or common ('c') input to port 3."""
    index = {"d": 0, "c": 1}[mode]
    keep = [index, 2]
    return mixed.s[:, keep][:, :, keep]


def mu(s):
    """Edwards-Sinsky stability factor of a two-port S array (frequency, 2, 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))


def at_frequency(freq, values, f0):
    """Value of a trace at f0, linear between points; f0 must lie in the sweep."""
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"{f0:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return np.interp(f0, freq, np.real(values)) + 1j * np.interp(f0, freq, np.imag(values))


def db(value):
    return 20 * math.log10(abs(value))


def gain_steps(gains):
    """Gain rise at each step from 001 to 111, from a mapping of code to gain in dB."""
    ordered = sorted((int(code, 2), gain) for code, gain in gains.items() if int(code, 2) > 0)
    codes = [code for code, _ in ordered]
    if codes != list(range(1, 8)):
        raise ValueError(f"gains of codes 001 to 111 needed, got {sorted(gains)}")
    return [ordered[k + 1][1] - ordered[k][1] for k in range(6)]
