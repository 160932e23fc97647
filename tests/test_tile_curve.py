"""Free-running curve of one tile range and its bracket of a target"""

import pytest

from elmwood import blocks


def ring(code):
    """A ring that bends away from the DAC's unit model: 0.9 MHz a code at code 0, 0.6 at 255"""
    return (600 + 0.9 * code - 0.3 * code**2 / 510) * 1e6


def curve(monkeypatch, points=None):
    runs = []

    def tile_free(bench, name, pairs, expected):
        runs.append([code for _, code in pairs])
        return [ring(code) for _, code in pairs]

    monkeypatch.setattr(blocks, "tile_free", tile_free)
    return blocks.TileCurve(None, 3, points or {128: ring(128)}), runs


@pytest.mark.parametrize("goal", [650e6, 700e6, 720e6])
def test_bracket_straddles_the_goal(monkeypatch, goal):
    tile_curve, runs = curve(monkeypatch)
    low, high = tile_curve.bracket(goal)
    print(f"{goal / 1e6:.0f} MHz between codes {low} and {high} after runs {runs}")
    assert high == low + 1
    assert ring(low) < goal <= ring(high)
    assert len(sum(runs, [])) <= 4


def test_far_guess_is_measured_alone(monkeypatch):
    tile_curve, runs = curve(monkeypatch)
    tile_curve.bracket(650e6)
    assert len(runs[0]) == 1
    assert len(runs[-1]) <= 2


def test_goal_beyond_the_top_code_stops_there(monkeypatch):
    tile_curve, _ = curve(monkeypatch, {128: ring(128), 255: ring(255)})
    assert tile_curve.bracket(ring(255) + 1e6) == (254, 255)


def test_goal_below_the_bottom_code_stops_there(monkeypatch):
    tile_curve, _ = curve(monkeypatch, {0: ring(0), 128: ring(128)})
    assert tile_curve.bracket(ring(0) - 1e6) == (0, 1)


def test_curve_that_never_straddles_fails(monkeypatch):
    tile_curve, _ = curve(monkeypatch)
    monkeypatch.setattr(blocks, "tile_free", lambda bench, name, pairs, expected:
                        [ring(code) + (5e6 if code % 2 else 0) for _, code in pairs])
    with pytest.raises(RuntimeError, match="monotonic|straddle"):
        tile_curve.bracket(701e6)
