"""Mixed-mode figures of the sparam bench"""

import os
import sys
from pathlib import Path

import numpy as np

from lograd import sparams

F0 = 2.44e9

run = Path(os.environ.get("SIGNOFF_DIR", "."))
gains = {}
for code in sparams.CODES:
    # Read each code's three-port and split its input pair into modes
    freq, s = sparams.read_wrdata(run / f"sparam_{code}.txt")
    mixed = sparams.mixed_mode(sparams.network(freq, s, name=code))
    differential = sparams.two_port(mixed, "d")
    common = sparams.two_port(mixed, "c")

    mu_d = sparams.mu(differential)
    mu_c = sparams.mu(common)
    gains[code] = sparams.db(sparams.at_frequency(freq, differential[:, 1, 0], F0))
    worst = np.argmin(mu_d)
    print(f"code {code}: gain {gains[code]:.2f} dB, mu {mu_d[worst]:.3f} at {freq[worst] / 1e9:.2f} GHz, "
          f"common-mode mu {mu_c.min():.3f} at {freq[np.argmin(mu_c)] / 1e9:.2f} GHz")
    print(f"mu_min = {mu_d.min():.4f}")
    print(f"cm_mu_min = {mu_c.min():.4f}")

    if code == "111":
        s11 = sparams.db(sparams.at_frequency(freq, differential[:, 0, 0], F0))

print(f"gain_db = {gains['111']:.3f}")
for step in sparams.gain_steps(gains):
    print(f"gain_step_db = {step:.3f}")
print(f"s11_db = {s11:.3f}")
