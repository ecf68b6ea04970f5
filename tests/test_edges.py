"""Known answers for the code model, timing and stop rule of benches/edges.py."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import edges  # noqa: E402


# expected codes

def test_bench_cycles_hold_reset_then_load_each_code():
    assert edges.expected_codes(edges.CYCLES) == [8, 5, 5, 5, 10, 10, 10, 3, 3, 3]


def test_arming_edge_never_loads():
    assert edges.expected_codes([(1, 3)]) == [8]
    assert edges.expected_codes([(0, 3), (1, 3)]) == [8, 3]


def test_code_moving_with_load_low_is_ignored():
    assert edges.expected_codes([(0, 0), (1, 12), (0, 1), (0, 15)]) == [8, 12, 12, 12]


def test_bench_loads_three_different_codes():
    codes = edges.expected_codes(edges.CYCLES)
    assert len(set(codes[1:])) == 3 and edges.RESET_CODE not in codes[1:]


# timing

@pytest.mark.parametrize("edge_ns", edges.SWEEP_NS + edges.EXTENSION_NS)
def test_windows_sit_between_the_fall_and_the_next_input_change(edge_ns):
    edge = edge_ns * 1e-9
    starts, windows = edges.timing(edge)
    for start, following, (begin, end) in zip(starts, starts[1:] + [starts[-1] + edges.PERIOD], windows):
        assert begin >= start + 2 * edge + edges.HIGH
        assert end <= following - edges.SETUP
        assert end - begin == pytest.approx(edges.WINDOW)


def test_inputs_move_only_after_reset_is_released():
    starts, _ = edges.timing(2e-9)
    assert starts[0] - edges.SETUP > edges.RESET_RELEASE + edges.INPUT_EDGE


def test_steps_move_a_lead_before_each_change():
    points = edges.steps([10.0, 20.0, 30.0], [1.0, 1.0, 0.0], 2.0)
    assert points == [(0.0, 0.0), (8.0, 0.0), (8.0 + edges.INPUT_EDGE, 1.0),
                      (28.0, 1.0), (28.0 + edges.INPUT_EDGE, 0.0)]


# stop rule

def fake_run(failing, ran):
    def run(edge):
        ran.append(edge)
        return 2 if edge in failing else 0
    return run


def test_sweep_runs_every_listed_edge_after_a_failure_and_no_extension():
    ran = []
    results = edges.sweep(fake_run({50}, ran), edges=(2, 5, 10, 20, 50, 100), extension=(200, 500))
    assert ran == [2, 5, 10, 20, 50, 100]
    assert edges.slowest_edge(results) == 20


def test_sweep_goes_on_until_the_first_failure():
    ran = []
    results = edges.sweep(fake_run({5000, 10000}, ran), edges=(2, 5), extension=(2000, 5000, 10000))
    assert ran == [2, 5, 2000, 5000]
    assert edges.slowest_edge(results) == 2000
    assert not edges.cap_reached(results, cap=10000)


def test_sweep_stops_at_the_cap():
    ran = []
    results = edges.sweep(fake_run(set(), ran), edges=(2, 5), extension=(10, 20))
    assert ran == [2, 5, 10, 20]
    assert edges.slowest_edge(results) == 20
    assert edges.cap_reached(results, cap=20)


def test_slowest_edge_needs_every_faster_edge_to_pass():
    assert edges.slowest_edge([(2, 0), (5, 0), (10, 1), (20, 0)]) == 5
    assert edges.slowest_edge([(20, 0), (2, 0), (10, 0), (5, 3)]) == 2


def test_slowest_edge_is_zero_when_the_fastest_fails():
    assert edges.slowest_edge([(2, 1), (5, 0)]) == 0


def test_cap_follows_the_extension():
    assert edges.CAP_NS == edges.EXTENSION_NS[-1] > edges.SWEEP_NS[-1]
    assert edges.PERIOD > 2 * edges.CAP_NS * 1e-9 + edges.HIGH + edges.SETTLE + edges.WINDOW + edges.SETUP
