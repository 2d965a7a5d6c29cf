import numpy as np
import pytest

from ratetrio import detector, lane

STEP = 2e-12


def toggle(b_lead_ps, c_offset=0.0, stop=12e-9):
    """Far-end pads of the toggle: A and B opposite, 0.6 V apart around 0.9 V, C at mid plus an offset."""
    t = np.arange(0, stop, STEP)
    edges = 1e-9 + 400e-12 * np.arange(int((stop - 1e-9) / 400e-12) + 1)

    def smooth(shift):
        v = np.full(t.shape, 0.6)
        for index, at in enumerate(edges + shift):
            v += (0.6 if index % 2 == 0 else -0.6) * 0.5 * (1 + np.tanh((t - at) / 30e-12))
        return v

    a = smooth(0.0)
    b = 1.8 - smooth(-b_lead_ps * 1e-12)
    c = np.full(t.shape, 0.9 + c_offset * 0.6)
    return t, [a, b, c]


@pytest.mark.parametrize('lead_ps, offset, high', [(4, 0.06, True), (-4, -0.06, False), (4, -0.06, True),
                                                    (-4, 0.06, False)])
def test_cal_res_follows_wire_b(tmp_path, lead_ps, offset, high):
    t, far = toggle(lead_ps, offset)
    cal_res, cpu = detector.cal_res(tmp_path, t, far, 1.8)
    assert cal_res.shape == t.shape
    assert (cal_res[-1] > 0.9) == high
    assert cpu > 0


def test_garbled_far_end_fails(tmp_path):
    t, far = toggle(4)
    with pytest.raises(detector.DetectorError, match='points against'):
        detector.detector_deck(t, [far[0], far[1], far[2][:-1]], 1.8, tmp_path / 'd.dat')
    with pytest.raises(detector.DetectorError, match='expected 3'):
        detector.detector_deck(t, far[:2], 1.8, tmp_path / 'd.dat')
    with pytest.raises(detector.DetectorError, match='NaN'):
        detector.detector_deck(t, [far[0], far[1], np.full(t.shape, np.nan)], 1.8, tmp_path / 'd.dat')
    with pytest.raises(detector.DetectorError, match='not increasing'):
        detector.detector_deck(t[::-1], far, 1.8, tmp_path / 'd.dat')


def test_lane_deck_ends_in_the_pads(tmp_path):
    for name in ('h.spice', 'ch.spice'):
        (tmp_path / name).write_text('* empty\n')
    deck = lane.lane_deck(tmp_path / 'h.spice', '', {'ac': 0, 'b': 0, 'main_pu': 64, 'main_pd': 64, 'post_pu': 16,
                                                     'post_pd': 16, 'channel': tmp_path / 'ch.spice'},
                          np.zeros((20, 3), dtype=int), 10e-9, 'lane.dat', 1.8)
    assert 'Xfe far_a far_b far_c far_end_pads' in deck
    assert 'cal_res' not in deck


def test_detector_deck_writes_a_uniform_time_axis():
    # ngspice's own time points can repeat at the printed precision near a breakpoint
    import numpy as np
    from ratetrio.detector import detector_deck
    time = np.linspace(0, 2e-9, 201)
    far = [np.full_like(time, 0.9) for _ in range(3)]
    deck = detector_deck(time, far, 1.8, 'out.dat')
    lines = [line.strip() for line in deck.splitlines()]
    assert lines.index('linearize v(cal_res)') == lines.index('wrdata out.dat v(cal_res)') - 1
