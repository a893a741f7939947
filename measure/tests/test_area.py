# ------------------------------------------------------------------------------
# test_area.py : known-answer and bad-input tests of area.py
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import area  # noqa: E402

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "area"


def test_single_transistor_known_answer():
    blocks = area.read_subcircuits(CASES / "one_device")
    devices, caps = area.block_area("one", blocks)
    # (1 * (2 + 0.48) + 0.48) * (1 + 0.6)
    assert devices == pytest.approx(4.736)
    assert caps == 0.0


def test_fingers_and_nesting():
    blocks = area.read_subcircuits(CASES / "nested")
    inner, _ = area.block_area("inner", blocks)
    outer, caps = area.block_area("outer", blocks)
    # two fingers of w=4u l=1u: (2 * 1.48 + 0.48) * (2 + 0.6)
    assert inner == pytest.approx(8.944)
    assert outer == pytest.approx(2 * inner)
    assert caps == pytest.approx(7.6 * 7.6)


def test_capacitor_bound_against_devices_both_orders():
    blocks = area.read_subcircuits(CASES / "nested")
    assert area.footprint("outer", blocks) == pytest.approx(7.6 * 7.6)
    blocks = area.read_subcircuits(CASES / "one_device")
    assert area.footprint("one", blocks) == pytest.approx(2 * 4.736)


def test_garbled_size_fails():
    with pytest.raises(area.NetlistError):
        area.block_area("bad", area.read_subcircuits(CASES / "garbled"))


def test_missing_block_fails():
    with pytest.raises(area.NetlistError):
        area.block_area("absent", area.read_subcircuits(CASES / "one_device"))


def test_missing_counter_area_fails(tmp_path):
    code = area.main(["--cells", str(CASES / "one_device"), "--budget", "100",
                      "--counter", str(tmp_path / "none"), "one"])
    assert code == 2


def test_over_budget_fails(tmp_path):
    counter = tmp_path / "counter"
    counter.write_text("50\n")
    args = ["--cells", str(CASES / "one_device"), "--counter", str(counter), "one"]
    assert area.main(["--budget", "100"] + args) == 0
    assert area.main(["--budget", "55"] + args) == 1


CORE = CASES / "core_log"


def test_core_box_read_from_the_layout_log():
    assert area.core_box(CORE / "good.txt") == pytest.approx(846.1)


def test_core_box_garbled_or_missing_fails(tmp_path):
    with pytest.raises(area.NetlistError):
        area.core_box(CORE / "garbled.txt")
    with pytest.raises(area.NetlistError):
        area.core_box(tmp_path / "none.log")


def test_core_box_counts_in_the_total(tmp_path):
    counter = tmp_path / "counter"
    counter.write_text("50\n")
    args = ["--cells", str(CASES / "one_device"), "--counter", str(counter), "--core-log", str(CORE / "good.txt"), "one"]
    # 9.472 + 846.1 + 50 = 905.6
    assert area.main(["--budget", "906"] + args) == 0
    assert area.main(["--budget", "905"] + args) == 1
