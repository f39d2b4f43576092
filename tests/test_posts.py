"""Convert and sine bench measurement tests"""

import subprocess
import sys

import numpy as np
import pytest

from benches import convert_post, sine_post
from model import records
from model.spectrum import RecordError

VDD = 1.2
PERIOD = 8e-9
STEP = 50e-12


def synthetic_table(levels, codes, wake_periods=3, release=10e-9, code_changes_on="rise", inverted=False,
                    lead=0.3e-9, eighth=None, side="p"):
    """A waveform table of a converter that gives the listed codes, one per period after wake-up.

    The code changes lead seconds before ready rises. Bit 0 is stored eighth[n] seconds after the
    sampling edge of conversion n (default 5 ns); None there means the timeout fired at 5.2 ns.
    """
    if eighth is None:
        eighth = [5e-9] * len(levels)
    count = int((release + (wake_periods + len(levels) + 2) * PERIOD) / STEP)
    time = np.arange(count) * STEP
    phase = np.mod(time, PERIOD)
    clk = np.where(phase < PERIOD / 2, VDD, 0.0)
    pd = np.where(time < release, VDD, 0.0)
    first_edge = np.ceil(release / PERIOD) * PERIOD + wake_periods * PERIOD
    ready = np.zeros(count)
    bits = np.zeros((8, count))
    sinp = np.full(count, 0.6)
    sinn = np.full(count, 0.6)
    xp0 = np.full(count, VDD)
    xn0 = np.full(count, VDD)
    timeout = np.zeros(count)
    for index, (level, code) in enumerate(zip(levels, codes)):
        start = first_edge + index * PERIOD
        rise, fall = start + 5.5e-9, start + PERIOD
        active = (time >= rise) & (time < fall)
        ready[active] = VDD
        window = (time >= start - PERIOD / 2) & (time < start + PERIOD / 2)
        sinp[window] = 0.6 + level / 2
        sinn[window] = 0.6 - level / 2
        change = rise - lead if code_changes_on == "rise" else fall
        after = time >= change
        value = 255 - code if inverted else code
        for bit in range(8):
            bits[bit, after] = VDD * ((value >> bit) & 1)
        if eighth[index] is None:
            timeout[(time >= start + 5.2e-9) & (time < fall)] = VDD
        else:
            (xp0 if side == "p" else xn0)[(time >= start + eighth[index]) & (time < fall)] = 0.0
    # The timer grants 5.6 ns after every sampling edge; the bit lines stay low, as if reset
    # and the register loads from 6.3 to 6.6 ns
    grant = np.where((phase >= 5.6e-9) & (time >= first_edge), VDD, 0.0)
    ld = np.where((phase >= 6.3e-9) & (phase < 6.6e-9) & (time >= first_edge), VDD, 0.0)
    table = {"time": time, "clk": clk, "pd": pd, "ready": ready, "sinp": sinp, "sinn": sinn,
             "xp0": xp0, "xn0": xn0, "timeout": timeout, "grant": grant, "ld": ld}
    table.update({f"b{side}{bit}": np.zeros(count) for bit in range(8) for side in "pn"})
    table.update({f"code{bit}": bits[bit] for bit in range(8)})
    return table


LEVELS = [0.596875, -0.596875, 0.446875, -0.303125, 0.153125, 0.003125, -0.146875, 0.296875, -0.453125]


def ideal(levels):
    return [int(round(value)) for value in records.ideal_codes(levels)]


def test_convert_known_answer():
    codes = ideal(LEVELS)
    codes[3] += 2
    found, _, _ = convert_post.figures(synthetic_table(LEVELS, codes), VDD, len(LEVELS))
    assert abs(found["code_error_lsb"] - 2.0) < 0.01
    assert abs(found["wake_ns"] - (16 + 3 * 8 + 5.5 - 10)) < 0.1


@pytest.mark.parametrize("offsets", [(+1, -3), (-3, +1)])
def test_convert_worst_in_either_order(offsets):
    codes = ideal(LEVELS)
    codes[1] += offsets[0]
    codes[6] += offsets[1]
    found, _, _ = convert_post.figures(synthetic_table(LEVELS, codes), VDD, len(LEVELS))
    assert abs(found["code_error_lsb"] - 3.0) < 0.01


def test_convert_reads_code_at_ready_rise():
    # A register that changed its code only at the falling edge would show the previous code
    codes = ideal(LEVELS)
    found, _, _ = convert_post.figures(synthetic_table(LEVELS, codes, code_changes_on="fall"), VDD, len(LEVELS))
    assert found["code_error_lsb"] > 10


def test_convert_catches_inverted_code():
    found, _, _ = convert_post.figures(synthetic_table(LEVELS, ideal(LEVELS), inverted=True), VDD, len(LEVELS))
    assert found["code_error_lsb"] > 100


def test_convert_too_few_conversions_fails():
    with pytest.raises(RecordError):
        convert_post.figures(synthetic_table(LEVELS[:5], ideal(LEVELS[:5])), VDD, len(LEVELS))


def test_sine_known_answer():
    levels = [0.5 * np.sin(2 * np.pi * 9 * n / 128 + 0.3) for n in range(128)]
    lsb = 1.6 * 0.995 / 256
    codes = [int(np.clip(np.floor((value + 0.8 * 0.995) / lsb), 0, 255)) for value in levels]
    found, _ = sine_post.figures(synthetic_table(levels, codes, wake_periods=1), VDD, 9)
    assert abs(found["range_fraction"] - 0.995) < 0.005
    assert 44 < found["sndr_db"] < 48


def test_sine_inverted_fails():
    levels = [0.5 * np.sin(2 * np.pi * 9 * n / 128) for n in range(128)]
    with pytest.raises(RecordError):
        sine_post.figures(synthetic_table(levels, ideal(levels), wake_periods=1, inverted=True), VDD, 9)


def write_table(path, table, drop=None, garble=False):
    names = [name for name in table if name != drop]
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, row in enumerate(rows):
            text = " ".join(f"{value:.6e}" for value in row)
            handle.write(("1.0e-9 garbage\n" if garble and index == 20 else text + "\n"))


@pytest.mark.parametrize("case", ["missing", "no_ready", "garbled"])
def test_convert_post_fails_on_bad_input(tmp_path, case):
    table = synthetic_table(LEVELS, ideal(LEVELS))
    path = tmp_path / "convert.txt"
    if case != "missing":
        write_table(path, table, drop="ready" if case == "no_ready" else None, garble=case == "garbled")
    done = subprocess.run([sys.executable, "-m", "benches.convert_post"], env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": ""},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "error:" in done.stdout


def test_convert_post_prints_figures(tmp_path):
    write_table(tmp_path / "convert.txt", synthetic_table(LEVELS, ideal(LEVELS)))
    done = subprocess.run([sys.executable, "-m", "benches.convert_post"], env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": ""},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "code_error_lsb = 0.00000\n" in done.stdout
    assert "wake_ns = 35.50000\n" in done.stdout
    assert "forced_fraction = 0.00000\n" in done.stdout


def test_ready_margin_known_answer():
    found, _, _ = convert_post.figures(synthetic_table(LEVELS, ideal(LEVELS), lead=0.3e-9), VDD, len(LEVELS))
    assert abs(found["ready_margin_ps"] - 300) <= 2e12 * STEP


def test_ready_margin_negative_when_code_moves_after_ready():
    table = synthetic_table(LEVELS, ideal(LEVELS), lead=0.3e-9)
    late = synthetic_table(LEVELS, ideal(LEVELS), lead=-0.2e-9)
    edges = records.rising_edges(table["time"], table["ready"], VDD / 2)
    margins = records.ready_margins(late, VDD, edges)
    assert np.all(np.abs(margins * 1e12 + 200) <= 2e12 * STEP)


@pytest.mark.parametrize("order", [(0.1e-9, 0.6e-9), (0.6e-9, 0.1e-9)])
def test_ready_margin_takes_the_least_in_either_order(order):
    table = synthetic_table(LEVELS[:2], ideal(LEVELS[:2]), lead=order[0])
    other = synthetic_table(LEVELS[:2], ideal(LEVELS[:2]), lead=order[1])
    # Splice the second conversion of the other table in, so the two leads differ
    half = int((10e-9 + 4.5 * PERIOD) / STEP)
    for bit in range(8):
        table[f"code{bit}"][half:] = other[f"code{bit}"][half:]
    edges = records.rising_edges(table["time"], table["ready"], VDD / 2)
    assert abs(np.min(records.ready_margins(table, VDD, edges)) * 1e12 - 100) <= 2e12 * STEP


@pytest.mark.parametrize("side", ["p", "n"])
def test_eighth_decision_known_answer(side):
    times = [4.0e-9, 5.3e-9, None, 4.4e-9, 3.9e-9, 4.1e-9, 4.2e-9, 4.3e-9, 4.5e-9]
    found, _, _ = convert_post.figures(synthetic_table(LEVELS, ideal(LEVELS), eighth=times, side=side), VDD, len(LEVELS))
    assert abs(found["eighth_ns_max"] - 5.3) <= 2e9 * STEP
    assert abs(found["forced_fraction"] - 1 / 9) < 1e-9
    assert "eighth_ns_p95" not in found


def test_eighth_decision_percentile_counts_forced_as_late():
    times = [4.0e-9] * 19 + [None]
    eighth = np.array([np.nan if value is None else value for value in times])
    forced = np.array([value is None for value in times])
    found = records.timing_figures(eighth, forced)
    assert abs(found["eighth_ns_p95"] - 4.0) < 1e-9
    assert abs(found["forced_fraction"] - 0.05) < 1e-9


def test_timing_needs_its_columns():
    table = synthetic_table(LEVELS, ideal(LEVELS))
    del table["timeout"]
    with pytest.raises(RecordError):
        convert_post.figures(table, VDD, len(LEVELS))


def test_timing_fails_when_a_conversion_neither_ends_nor_times_out():
    table = synthetic_table(LEVELS, ideal(LEVELS))
    table["xp0"][:] = VDD
    with pytest.raises(RecordError):
        convert_post.figures(table, VDD, len(LEVELS))


def reshape_ready(table, index, rise, fall, peak=VDD, wake_periods=3, release=10e-9):
    """Give conversion index a ready from rise to fall seconds after its sampling edge, at peak volts."""
    start = np.ceil(release / PERIOD) * PERIOD + (wake_periods + index) * PERIOD
    time = table["time"]
    table["ready"][(time >= start + 5.5e-9) & (time < start + PERIOD)] = 0.0
    table["ready"][(time >= start + rise) & (time < start + fall)] = peak
    return table


def test_ready_lead_known_answer():
    found, _, _ = convert_post.figures(synthetic_table(LEVELS, ideal(LEVELS)), VDD, len(LEVELS))
    assert abs(found["ready_lead_ps"] - 2500) <= 2e12 * STEP


@pytest.mark.parametrize("order", [(5.5e-9, 7.0e-9), (7.0e-9, 5.5e-9)])
def test_ready_lead_takes_the_least_in_either_order(order):
    table = synthetic_table(LEVELS, ideal(LEVELS))
    reshape_ready(table, 2, order[0], PERIOD)
    reshape_ready(table, 5, order[1], PERIOD)
    leads = records.ready_leads(table, VDD, len(LEVELS))
    assert abs(np.min(leads) * 1e12 - 1000) <= 2e12 * STEP


def test_ready_lead_negative_for_a_runt():
    # The conversion's only ready peaks at 0.7 vdd, so it has none at the rail
    table = reshape_ready(synthetic_table(LEVELS, ideal(LEVELS)), 4, 5.5e-9, PERIOD, peak=0.7 * VDD)
    assert records.ready_leads(table, VDD, len(LEVELS))[4] < 0


def test_ready_lead_negative_for_a_ready_after_the_next_edge():
    # The ready of conversion 4 comes 0.1 ns after the next sampling edge and lasts 125 ps
    table = reshape_ready(synthetic_table(LEVELS, ideal(LEVELS)), 4, PERIOD + 0.1e-9, PERIOD + 0.225e-9)
    leads = records.ready_leads(table, VDD, len(LEVELS))
    assert leads[4] < 0
    assert np.all(np.delete(leads, 4) > 2e-9)


def test_ready_lead_negative_when_a_code_output_is_between_the_rails():
    table = synthetic_table(LEVELS, ideal(LEVELS))
    start = np.ceil(10e-9 / PERIOD) * PERIOD + (3 + 6) * PERIOD
    middle = (table["time"] >= start + 5e-9) & (table["time"] < start + PERIOD)
    table["code2"][middle] = 0.5 * VDD
    assert records.ready_leads(table, VDD, len(LEVELS))[6] < 0


def test_ready_lead_needs_the_code_columns(tmp_path):
    write_table(tmp_path / "convert.txt", synthetic_table(LEVELS, ideal(LEVELS)), drop="code2")
    done = subprocess.run([sys.executable, "-m", "benches.convert_post"], env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": ""},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "error:" in done.stdout


def move_bit_line(table, name, index, start, stop, level, wake_periods=3, release=10e-9):
    """Raise bit line name to level from start to stop seconds after the sampling edge of conversion index."""
    edge = np.ceil(release / PERIOD) * PERIOD + (wake_periods + index) * PERIOD
    time = table["time"]
    table[name][(time >= edge + start) & (time < edge + stop)] = level
    return table


def test_late_captures_none_in_a_clean_record():
    found, _, _ = convert_post.figures(synthetic_table(LEVELS, ideal(LEVELS)), VDD, len(LEVELS))
    assert found["late_captures"] == 0


def test_late_captures_counts_rises_after_the_grant_only():
    table = synthetic_table(LEVELS, ideal(LEVELS))
    # a capture before the grant, as every decision of a conversion makes
    move_bit_line(table, "bp5", 1, 3.0e-9, 7.0e-9, VDD)
    # a bit line that falls after the grant, as the reset makes
    move_bit_line(table, "bn6", 2, 1.0e-9, 6.5e-9, VDD)
    assert records.late_captures(table, VDD, len(LEVELS)) == 0
    # two decisions after the grant, one a partial capture to 0.3 vdd
    move_bit_line(table, "bp3", 4, 6.3e-9, 7.0e-9, VDD)
    move_bit_line(table, "bn0", 7, 6.0e-9, 6.4e-9, 0.3 * VDD)
    assert records.late_captures(table, VDD, len(LEVELS)) == 2


def test_late_captures_ignores_a_small_disturbance():
    table = move_bit_line(synthetic_table(LEVELS, ideal(LEVELS)), "bp2", 4, 6.3e-9, 7.0e-9, 0.15 * VDD)
    assert records.late_captures(table, VDD, len(LEVELS)) == 0


@pytest.mark.parametrize("column", ["grant", "bn4"])
def test_late_captures_needs_its_columns(column):
    table = synthetic_table(LEVELS, ideal(LEVELS))
    del table[column]
    with pytest.raises(RecordError):
        records.late_captures(table, VDD, len(LEVELS))


def test_moving_at_load_none_in_a_clean_record():
    found, _, _ = convert_post.figures(synthetic_table(LEVELS, ideal(LEVELS)), VDD, len(LEVELS))
    assert found["moving_at_load"] == 0


def test_moving_at_load_counts_only_what_moves_inside_the_window():
    table = synthetic_table(LEVELS, ideal(LEVELS))
    # settled before the window opens, and moving only after it has closed
    move_bit_line(table, "bp3", 1, 6.0e-9, 7.5e-9, VDD)
    move_bit_line(table, "bn2", 2, 6.7e-9, 7.5e-9, VDD)
    assert records.moving_at_load(table, VDD, len(LEVELS)) == 0
    # rising inside the window, and standing between the rails when it closes
    move_bit_line(table, "bn3", 4, 6.45e-9, 7.5e-9, VDD)
    move_bit_line(table, "bp1", 6, 6.0e-9, 7.5e-9, 0.5 * VDD)
    assert records.moving_at_load(table, VDD, len(LEVELS)) == 2


def test_moving_at_load_ignores_a_small_bump():
    table = move_bit_line(synthetic_table(LEVELS, ideal(LEVELS)), "bp6", 3, 6.4e-9, 6.5e-9, 0.08 * VDD)
    assert records.moving_at_load(table, VDD, len(LEVELS)) == 0


def test_moving_at_load_fails_without_a_load_window():
    table = synthetic_table(LEVELS, ideal(LEVELS))
    edge = np.ceil(10e-9 / PERIOD) * PERIOD + (3 + 5) * PERIOD
    table["ld"][(table["time"] > edge) & (table["time"] < edge + PERIOD)] = 0.0
    with pytest.raises(RecordError):
        records.moving_at_load(table, VDD, len(LEVELS))
    del table["ld"]
    with pytest.raises(RecordError):
        records.moving_at_load(table, VDD, len(LEVELS))
