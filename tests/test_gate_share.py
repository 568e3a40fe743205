# ==============================================================================
# test_gate_share.py  share of track time with the LMS update gate open
# ==============================================================================

import pytest

from bench.logic.gate_share import GateShareError, lowest, open_share


def test_share_counts_track_cycles_only():
    # 4 track cycles, 1 open; the open cycle outside track is not counted
    samples = [(0, 1), (1, 0), (1, 1), (1, 0), (1, 0), (0, 1), (0, 0)]
    assert open_share(samples) == pytest.approx(0.25)


def test_share_of_a_gate_that_never_opens():
    assert open_share([(1, 0)] * 50 + [(0, 1)] * 50) == 0.0


@pytest.mark.parametrize("shares", [[0.9, 0.3], [0.3, 0.9]])
def test_lowest_share_in_both_orders(shares):
    assert lowest(shares) == pytest.approx(0.3)


@pytest.mark.parametrize("samples", [
    [],                          # nothing recorded
    [(0, 1), (0, 0)],            # never in track
    [(1, 1), (1, 2)],            # a gate level that is no bit
    [(1, 1), (1,)],              # a ragged sample
    [(1, 1), ("1", 0)],          # text for a bit
])
def test_share_refuses_garbled_samples(samples):
    with pytest.raises(GateShareError):
        open_share(samples)


@pytest.mark.parametrize("shares", [[], [0.5, 1.5], [0.5, float("nan")], [0.5, None]])
def test_lowest_refuses_garbled_shares(shares):
    with pytest.raises(GateShareError):
        lowest(shares)
