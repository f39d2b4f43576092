"""End-of-conversion sweep measurement tests"""

import os
import subprocess
import sys

import numpy as np
import pytest

from benches import sweep_post
from model.spectrum import RecordError

VDD = 1.2
PERIOD = 8e-9
STEP = 5e-12
STEPS = 21


def sweep_table(conversions=STEPS + 2, grant_at=5.6e-9, ready_at=6.5e-9, change_at=None):
    """A record whose decision is released 10 ps later every conversion, from 100 ps before the
    timeout in the third conversion. The codes change change_at[n] after conversion n's edge."""
    if change_at is None:
        change_at = [6.3e-9] * conversions
    count = int((conversions + 1) * PERIOD / STEP)
    time = np.arange(count) * STEP
    phase = np.mod(time, PERIOD)
    index = np.floor(time / PERIOD).astype(int)
    clk = np.where(phase < PERIOD / 2, VDD, 0.0)
    release = grant_at + (index - 2 - (STEPS - 1) / 2) * 10e-12
    clamp = np.where((phase > 3e-9) & (phase < release) & (index < conversions), 1.0, 0.0)
    grant = np.where((phase >= grant_at) & (index < conversions), VDD, 0.0)
    ready = np.where((phase >= ready_at) & (index < conversions), VDD, 0.0)
    table = {"time": time, "clk": clk, "clamp": clamp, "grant": grant, "ready": ready}
    for bit in range(8):
        level = np.zeros(count)
        for number in range(conversions):
            after = time >= number * PERIOD + change_at[number]
            level[after] = VDD * (((number * 37) >> bit) & 1)
        table[f"code{bit}"] = level
    return table


def test_known_sweep():
    print("sweep of 21 decisions from -100 to +100 ps, codes 200 ps before ready")
    found, offsets, margins = sweep_post.figures(sweep_table(), VDD, STEPS)
    assert found["sweep_from_ps"] == pytest.approx(-100, abs=6)
    assert found["sweep_to_ps"] == pytest.approx(100, abs=6)
    assert np.all(np.diff(offsets) > 5e-12)
    assert found["ready_margin_ps"] == pytest.approx(200, abs=6)


def test_least_margin_either_order():
    print("one late code change, first and then last in the sweep")
    for late in (2, STEPS + 1):
        change_at = [6.3e-9] * (STEPS + 2)
        change_at[late] = 6.45e-9
        found, _, _ = sweep_post.figures(sweep_table(change_at=change_at), VDD, STEPS)
        assert found["ready_margin_ps"] == pytest.approx(50, abs=6)


def test_code_after_ready_is_negative():
    print("codes that change after ready give a negative margin")
    found, _, _ = sweep_post.figures(sweep_table(change_at=[6.7e-9] * (STEPS + 2)), VDD, STEPS)
    assert found["ready_margin_ps"] < 0


def test_too_few_releases_fails():
    print("a record with fewer releases than steps is refused")
    with pytest.raises(RecordError):
        sweep_post.figures(sweep_table(conversions=10), VDD, STEPS)


def test_missing_timeout_fails():
    print("a conversion without a timeout is refused")
    table = sweep_table()
    table["grant"] = np.zeros_like(table["grant"])
    with pytest.raises(RecordError):
        sweep_post.figures(table, VDD, STEPS)


def test_garbled_record_fails(tmp_path):
    print("a garbled or missing record makes the post fail")
    (tmp_path / "sweep.txt").write_text("time clk ready clamp grant\n0 0 0 nan 0\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    garbled = subprocess.run([sys.executable, "-m", "benches.sweep_post"], env=environment,
                             capture_output=True, text=True)
    assert garbled.returncode != 0
    (tmp_path / "sweep.txt").unlink()
    missing = subprocess.run([sys.executable, "-m", "benches.sweep_post"], env=environment,
                             capture_output=True, text=True)
    assert missing.returncode != 0
