"""Seeded sine-bench noise tests"""

import numpy as np

from benches import make_noise


def test_each_edge_sees_its_own_value():
    values = [0.1, -0.2, 0.3, -0.4]
    period = 8e-9
    points = make_noise.noise_points(values, period, 2e-9, 200e-12)
    times = np.array([time for time, _ in points])
    levels = np.array([value for _, value in points])
    assert np.all(np.diff(times) > 0)
    for index, value in enumerate(values):
        edge = (index + 0.5) * period
        assert np.interp(edge, times, levels) == value


def test_generated_file_is_current(tmp_path):
    # The committed file must be what the generator writes with its defaults
    out = tmp_path / "noise.inc"
    import subprocess
    import sys
    subprocess.run([sys.executable, "-m", "benches.make_noise", "--output", str(out)], check=True)
    with open("benches/sine_noise.inc") as handle:
        committed = handle.read()
    assert out.read_text().split("\n", 2)[2] == committed.split("\n", 2)[2]
