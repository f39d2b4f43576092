"""Liberty leakage and standby measurement tests"""

import pytest

from benches import standby_post
from flow import search_leakage
from flow.search_leakage import LeakageError

VIEW = """library (demo) {
  leakage_power_unit : "1pW";
  nom_voltage : %s;
  cell (inv_1) {
    area : 1;
    cell_leakage_power : %s;
  }
  cell (dff_1) {
    cell_leakage_power : %s;
  }
}
"""


def test_known_answer():
    voltage, leakage = search_leakage.read_liberty(VIEW % (1.2, 120.0, 600.0))
    assert voltage == 1.2
    assert leakage == {"inv_1": pytest.approx(120e-12), "dff_1": pytest.approx(600e-12)}
    current = search_leakage.worst_current({"inv_1": 10, "dff_1": 2}, [(voltage, leakage)])
    assert current == pytest.approx((10 * 120e-12 + 2 * 600e-12) / 1.2)


def test_nanowatt_unit():
    voltage, leakage = search_leakage.read_liberty((VIEW % (1.0, 2.0, 3.0)).replace("1pW", "1nW"))
    assert leakage["inv_1"] == pytest.approx(2e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_view_in_either_order(order):
    low = search_leakage.read_liberty(VIEW % (1.32, 100.0, 100.0))
    high = search_leakage.read_liberty(VIEW % (1.08, 900.0, 900.0))
    views = [low, high] if order == 0 else [high, low]
    current = search_leakage.worst_current({"inv_1": 1, "dff_1": 1}, views)
    assert current == pytest.approx(1800e-12 / 1.08)


def test_missing_cell_fails():
    view = search_leakage.read_liberty(VIEW % (1.2, 1.0, 1.0))
    with pytest.raises(LeakageError):
        search_leakage.worst_current({"nand2_1": 3}, [view])


@pytest.mark.parametrize("text", ["", "library (x) { }", (VIEW % (1.2, 1, 1)).replace("leakage_power_unit", "unit")])
def test_garbled_view_fails(text):
    with pytest.raises(LeakageError):
        search_leakage.read_liberty(text)


def test_search_synthesises_to_kit_cells():
    current, views, cells = search_leakage.search_current()
    print(f"search logic leakage {current * 1e6:.4f} uA over {cells} cells")
    assert views >= 3
    assert 20 < cells < 400
    assert 1e-9 < current < 5e-6


def test_standby_reads_one_current():
    assert standby_post.transistor_current("x\ntransistor_ua = 2.5e+00\n") == 2.5
    for text in ["", "transistor_ua = 1\ntransistor_ua = 2\n", "transistor_ua = -3\n", "transistor_ua = nan\n"]:
        with pytest.raises(ValueError):
            standby_post.transistor_current(text)
