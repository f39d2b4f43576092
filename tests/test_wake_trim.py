"""Wake-up offset measurement tests"""

import subprocess

import pytest

from benches.trim import BenchError
from benches.wake_trim import (RESOLUTION, TRIM_NAMES, bisection_control, parse_trip_decisions, read_table,
                               release_of_sample, release_time, rising_edges, search_figures, trip_from_decisions,
                               window_mean)

VDD = 1.08
STEP = 0.1e-9


def wake_record(code=39, plate=0.34, release=22e-9, strobes=(30e-9, 38e-9, 46e-9), done=50e-9, end=54e-9,
                plate_before=0.0):
    """Columns of a wake record: plates at plate_before until 1 ns before the second strobe, then at plate."""
    count = int(round(end / STEP)) + 1
    time = [index * STEP for index in range(count)]
    columns = {"time": time, "pd": [], "cal_done": [], "strobe": [], "topp": [], "topn": []}
    for moment in time:
        columns["pd"].append(VDD if moment < release else 0.0)
        columns["cal_done"].append(VDD if moment >= done else 0.0)
        columns["strobe"].append(VDD if any(0 <= moment - edge < 1e-9 for edge in strobes) else 0.0)
        level = plate if moment >= strobes[min(1, len(strobes) - 1)] - 1e-9 else plate_before
        columns["topp"].append(level + 0.01)
        columns["topn"].append(level - 0.01)
    for index, name in enumerate(TRIM_NAMES):
        high = (code >> (5 - index)) & 1
        columns[name] = [VDD * high] * count
    return columns


def as_text(columns):
    names = list(columns)
    rows = [" ".join(names)]
    for index in range(len(columns["time"])):
        rows.append(" ".join(f"{columns[name][index]:.6e}" for name in names))
    return "\n".join(rows) + "\n"


# release times

def test_release_times_at_both_speeds():
    print("checking the two release times at 125 and 62.5 MS/s")
    assert release_time(1, "rise") == (8.0, 22.0)
    assert release_time(1, "fall") == (8.0, pytest.approx(23.8))
    assert release_time(0, "rise") == (16.0, 42.0)
    assert release_time(0, "fall") == (16.0, pytest.approx(47.8))


def test_samples_alternate_the_release():
    print("checking that odd samples release after a rising edge and even ones before a falling edge")
    assert [release_of_sample(seed) for seed in ("1", "2", "3", "10002")] == ["rise", "fall", "rise", "fall"]
    assert release_of_sample("") == "rise"


def test_garbled_seed_fails():
    print("checking that a seed that is not a sample number fails")
    for seed in ("two", "0", "1.5"):
        with pytest.raises(BenchError):
            release_of_sample(seed)


def test_unknown_release_fails():
    print("checking that an unknown release name fails")
    with pytest.raises(BenchError):
        release_time(1, "middle")


# edges and averages

def test_rising_edges_skip_falling_ones():
    print("checking that only rising crossings are found, interpolated")
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 0.0, 1.0]
    assert rising_edges(times, values, 0.5) == [pytest.approx(0.5), pytest.approx(3.5)]
    assert rising_edges(times, [1.0 - value for value in values], 0.5) == [pytest.approx(2.5)]


def test_window_mean_of_a_step():
    print("checking the time average of a record that steps from 0 to 1 V")
    times = [0.0, 1.0, 1.0, 4.0]
    values = [0.0, 0.0, 1.0, 1.0]
    assert window_mean(times, values, 0.0, 4.0) == pytest.approx(0.75)
    assert window_mean(times, values, 2.0, 4.0) == pytest.approx(1.0)
    assert window_mean(times, [2 * value for value in values], 0.0, 4.0) == pytest.approx(1.5)


def test_window_mean_outside_the_record_fails():
    print("checking that a window outside the record fails")
    with pytest.raises(BenchError):
        window_mean([0.0, 1.0], [0.0, 0.0], 0.5, 2.0)
    with pytest.raises(BenchError):
        window_mean([0.0, 1.0], [0.0, 0.0], 0.5, 0.5)


# search figures

def test_search_figures_read_code_plates_and_time():
    print("checking trim code, plate common mode and search time of a synthetic record")
    code, common_mode, search = search_figures(wake_record(), VDD, 22e-9)
    assert code == 39
    assert common_mode == pytest.approx(0.34, abs=1e-6)
    assert search == pytest.approx(28e-9, abs=0.2e-9)


def test_search_figures_start_at_the_first_vote():
    print("checking that the plates before the first vote do not count")
    code, common_mode, _ = search_figures(wake_record(code=31, plate=0.6, plate_before=0.0), VDD, 22e-9)
    assert code == 31
    assert common_mode == pytest.approx(0.6, abs=1e-6)


def test_search_without_cal_done_fails():
    print("checking that a record whose cal_done never rises fails")
    with pytest.raises(BenchError):
        search_figures(wake_record(done=60e-9), VDD, 22e-9)


def test_search_with_one_strobe_fails():
    print("checking that a search with a single strobe fails")
    with pytest.raises(BenchError):
        search_figures(wake_record(strobes=(30e-9,)), VDD, 22e-9)


def test_trim_pin_between_rails_fails():
    print("checking that a trim pin near mid-supply fails")
    columns = wake_record()
    columns["trim3"] = [0.5 * VDD] * len(columns["time"])
    with pytest.raises(BenchError):
        search_figures(columns, VDD, 22e-9)


# record file

def test_table_round_trip():
    print("checking that a written record reads back by name")
    columns = wake_record()
    read = read_table(as_text(columns), ["time", "cal_done"] + TRIM_NAMES)
    assert read["topp"][-1] == pytest.approx(columns["topp"][-1])
    assert search_figures(read, VDD, 22e-9)[0] == 39


def test_table_with_a_missing_column_fails():
    print("checking that a record without the strobe column fails")
    columns = wake_record()
    del columns["strobe"]
    with pytest.raises(BenchError):
        read_table(as_text(columns), ["time", "strobe"])


def test_garbled_table_fails():
    print("checking that a short line and a word in the record fail")
    text = as_text(wake_record())
    lines = text.splitlines()
    with pytest.raises(BenchError):
        read_table("\n".join(lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:]), ["time"])
    with pytest.raises(BenchError):
        read_table("\n".join(lines[:5] + [lines[5].replace(lines[5].split()[1], "nan?", 1)] + lines[6:]), ["time"])
    with pytest.raises(BenchError):
        read_table("\n".join(lines[:5] + [lines[5].replace(lines[5].split()[1], "nan", 1)] + lines[6:]), ["time"])
    with pytest.raises(BenchError):
        read_table("", ["time"])


# trip point

def test_trip_from_decisions_of_a_bisection():
    print("checking the trip point from a bracket closed to 0.05 mV")
    decisions = [(0.1, True), (-0.1, False), (0.0, True), (-0.05, False), (-0.025, False), (-0.0125, True),
                 (-0.01875, True), (-0.021875, False)]
    decisions += [(-0.0203125, True), (-0.02109375, True), (-0.021484375, False), (-0.0212890625, False),
                  (-0.02119140625, True), (-0.021240234375, False)]
    assert trip_from_decisions(decisions, RESOLUTION) == pytest.approx(-0.0212158, abs=1e-6)


def test_trip_outside_the_bracket_fails():
    print("checking that decisions all on one side fail")
    with pytest.raises(BenchError):
        trip_from_decisions([(0.1, True), (-0.1, True)], RESOLUTION)
    with pytest.raises(BenchError):
        trip_from_decisions([(0.1, False), (-0.1, False)], RESOLUTION)


def test_reversed_decisions_fail():
    print("checking that a comparator called the wrong way round fails")
    with pytest.raises(BenchError):
        trip_from_decisions([(0.1, False), (-0.1, True), (0.0, True)], RESOLUTION)


def test_open_bracket_fails():
    print("checking that a bracket wider than the resolution fails")
    with pytest.raises(BenchError):
        trip_from_decisions([(0.1, True), (-0.1, False), (0.0, True)], RESOLUTION)


def test_decision_lines_parse_and_check_the_clock():
    print("checking decision lines, a decision read in reset and a garbled line")
    text = "decision 0 0.1 1.08 1.08\nnoise\ndecision 1 -0.1 -1.07 1.08\n"
    assert parse_trip_decisions(text, VDD) == [(0.1, True), (-0.1, False)]
    with pytest.raises(BenchError):
        parse_trip_decisions("decision 0 0.1 1.08 0.02\n", VDD)
    with pytest.raises(BenchError):
        parse_trip_decisions("decision 0 0.1 nan? 1.08\n", VDD)
    with pytest.raises(BenchError):
        parse_trip_decisions("decision 0 0.1 nan 1.08\n", VDD)
    with pytest.raises(BenchError):
        parse_trip_decisions("decision 1 0.1 1.08 1.08\n", VDD)
    with pytest.raises(BenchError):
        parse_trip_decisions("no decisions\n", VDD)


def bisect_in_ngspice(tmp_path, offset, sign=1):
    """Run the bisection on a behavioural comparator with a known offset and return the printed text."""
    lines = [
        "* behavioural comparator",
        "vplus p 0 dc 0.65",
        "vminus n 0 dc 0.55",
        f"bp outp 0 v = 0.54 + {0.54 * sign}*tanh((v(p) - v(n) - {offset})/1e-5)",
        f"bn outn 0 v = 0.54 - {0.54 * sign}*tanh((v(p) - v(n) - {offset})/1e-5)",
        f"vclock clock 0 dc {VDD}",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn) v(clock)",
        *bisection_control(-0.1, 0.1, RESOLUTION, ("outp", "outn", "clock"), ("vplus", "vminus")),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    deck = tmp_path / "bisect.sp"
    deck.write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    return done.stdout


@pytest.mark.parametrize("offset", [7.3e-3, -3.1e-3, 14.6e-3])
def test_ngspice_bisection_finds_a_known_offset(tmp_path, offset):
    print(f"checking the ngspice bisection on a comparator with a {offset * 1e3:.1f} mV offset")
    decisions = parse_trip_decisions(bisect_in_ngspice(tmp_path, offset), VDD)
    assert trip_from_decisions(decisions, RESOLUTION) == pytest.approx(offset, abs=RESOLUTION)


def test_ngspice_bisection_of_a_reversed_comparator_fails(tmp_path):
    print("checking that the ngspice bisection of a reversed comparator fails")
    decisions = parse_trip_decisions(bisect_in_ngspice(tmp_path, 7.3e-3, sign=-1), VDD)
    with pytest.raises(BenchError):
        trip_from_decisions(decisions, RESOLUTION)
