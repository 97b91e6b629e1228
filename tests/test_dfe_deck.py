import importlib.util
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("generate_dfe", BENCHES / "generate_dfe.py")
generate_dfe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate_dfe)


def test_committed_deck_is_what_the_generator_writes():
    assert (BENCHES / "dfe.sp").read_text() == generate_dfe.deck()


def test_window_slots_sit_on_even_edges_and_keep_apart():
    slots = generate_dfe.window_slots()
    assert len(slots) == len(generate_dfe.SETUP) + len(generate_dfe.HOLD)
    edges = [edge for edge, _, _ in slots]
    assert edges[0] == pytest.approx(generate_dfe.even_edge(generate_dfe.WINDOW_FIRST))
    assert all(later - earlier == pytest.approx(125.0) for earlier, later in zip(edges, edges[1:]))
    assert edges[-1] + 125.0 < generate_dfe.stop_ps()
    assert generate_dfe.DELAY_STEP[1] + generate_dfe.EDGE < edges[0] - max(generate_dfe.SETUP) - generate_dfe.EDGE


def test_odd_clock_matches_the_even_one_after_its_start():
    def levels(points):
        return {time: level for time, level in (point.split() for point in points)}
    even, odd = levels(generate_dfe.clock_points(1)), levels(generate_dfe.clock_points(1, True))
    later = [time for time in odd if float(time[:-1]) > generate_dfe.even_edge(1)]
    assert later and all(odd[time] == even[time] for time in later)
    assert odd["0.00p"] == "{vcc-0.75}" and even["0.00p"] == "{vcc-1.05}"
