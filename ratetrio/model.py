"""Trio lane model: skew, coupling and the three receiver pairs, built from block runs at the corner."""

import math
import pathlib

import numpy as np

from ratetrio import measure, pulses, symbols

UI = pulses.UI
STEP = pulses.STEP
PAIRS = {'ab': (0, 1), 'bc': (1, 2), 'ca': (2, 0)}

# statistical eye assumptions
RJ_RMS = 1e-12
NOISE_RMS = 1e-3
TARGET_BER = 1e-12
VOLTAGE_BIN = 0.2e-3
PHASE_STEP = 1e-12
SPAN_SHARE = 0.001

# toggle pattern for the phase detector: the first symbols fill the response span, the last ones are read
TOGGLE_SYMBOLS = 48
TOGGLE_READ = 16

# rows of the delay tables
RISING_EDGE, FALLING_EDGE = 0, 1

# Even rail bits go out while ckd is low and odd ones while it is high, so an even symbol follows the falling
# edge of the delayed clock and an odd one the rising edge. Indexed by the symbol's parity.
PARITY_EDGES = (FALLING_EDGE, RISING_EDGE)


class ModelError(Exception):
    pass


class Model:
    """Far-end pads as a sum of pulse responses, each edge on the clock edge that launches it.

    v_pad(t) = sum_n sum_w g_w(l_w[n]) h_w,pad(t - n UI - D_w(n, t - n UI))

    with l_w[n] in {-1, 0, +1} the level of wire w in symbol n, g_w(+1) = 1, g_w(-1) = -(mid - low)/(high - mid)
    from the driver's own levels, g_w(0) = 0, and h_w,pad the response of pad to one UI of wire w from mid to
    high. The shift D_w(n, t) is d_w(n) up to the symbol's rising edge and d_w(n + 1) from its falling edge
    on, and goes over linearly in between, with d_w(n) the delay of wire w's code on the clock edge that
    launches symbol n, plus B's channel offset.
    """

    def __init__(self, runs, b_offset_ps=0.0, mid_offset_pct=0.0):
        self.runs = pulses.check(runs)
        self.b_offset_ps = float(b_offset_ps)
        self.mid_offset_pct = float(mid_offset_pct)
        if not math.isfinite(self.b_offset_ps) or not math.isfinite(self.mid_offset_pct):
            raise ModelError('channel offset and mid offset must be finite numbers')
        self.time = np.asarray(runs.time, dtype=float)
        self.response = np.asarray(runs.response, dtype=float)
        high, mid, low = np.asarray(runs.levels, dtype=float).T
        self.gain_low = (mid - low) / (high - mid)
        self.edges = np.array([runs.delay_rise, runs.delay_fall], dtype=float)

        # latency of the own response peak, and the far-end swing of one wire from low to high
        own = np.array([self.response[k, k] for k in range(3)])
        self.latency = float(np.mean(self.time[np.argmax(own, axis=1)]))
        samples = own[:, ::int(round(UI / STEP))]
        self.far_swing = float(np.mean(samples.sum(axis=1) * (1 + self.gain_low)))

        # each symbol's rising edge, at half height of its own pad's response
        self.starts = np.array([self.time[np.nonzero(wave >= wave.max() / 2)[0][0]] for wave in own])
        self._toggle_cache = {}

    # delays

    def code_delay_ps(self, code, edge):
        if not 0 <= code < self.edges.shape[1]:
            raise ModelError(f'delay code {code} outside 0..{self.edges.shape[1] - 1}')
        return float(self.edges[edge, code] - self.edges[edge, 0])

    def wire_delays_ps(self, dly_ac, dly_b, edge):
        ac = self.code_delay_ps(dly_ac, edge)
        return np.array([ac, self.code_delay_ps(dly_b, edge) + self.b_offset_ps, ac])

    def symbol_responses(self, dly_ac, dly_b):
        """Response of each pad to one symbol of each wire, [parity, wire, pad, time].

        A symbol starts on the clock edge that launches it and ends on the next symbol's edge, which is the
        other edge of the clock, so every transition of a wire carries the delay of its own edge.
        """
        # The pulse is stretched rather than rebuilt from a step response: the driver's rising and falling
        # edges differ, so a sum of pulses leaves a ripple every UI that a step response would carry on.
        delays = [self.wire_delays_ps(dly_ac, dly_b, edge) * 1e-12 for edge in PARITY_EDGES]
        shapes = np.empty((2,) + self.response.shape)
        for parity in (0, 1):
            for wire in range(3):
                own, following = delays[parity][wire], delays[1 - parity][wire]
                if abs(following - own) >= UI / 2:
                    raise ModelError(f'the two edge delays of wire {"ABC"[wire]} are '
                                     f'{abs(following - own) * 1e12:.4g} ps apart')
                shift = own + (following - own) * np.clip((self.time - self.starts[wire]) / UI, 0.0, 1.0)
                source = np.interp(self.time, self.time + shift, self.time, left=-np.inf, right=np.inf)
                shapes[parity, wire] = [np.interp(source, self.time, self.response[wire, pad], left=0.0, right=0.0)
                                        for pad in range(3)]
        return shapes

    # waveform by superposition

    def amplitudes(self, levels):
        levels = np.asarray(levels)
        if levels.ndim != 2 or levels.shape[1] != 3 or not np.isin(levels, (-1, 0, 1)).all():
            raise ModelError('levels must be an (n, 3) array of -1, 0 and +1')
        return np.where(levels > 0, 1.0, np.where(levels < 0, -self.gain_low, 0.0))

    def waveform(self, levels, dly_ac, dly_b, start=0.0):
        """Far-end pads for symbol levels starting at `start`, on a STEP grid."""
        amplitude = self.amplitudes(levels)
        count = len(amplitude)
        per_ui = int(round(UI / STEP))
        span = len(self.time)
        length = count * per_ui + span
        t = start + STEP * np.arange(length)
        pads = np.zeros((3, length))
        if self.mid_offset_pct:
            pads[2] += self.mid_offset_pct / 100 * self.far_swing

        # one copy of the symbol response per symbol
        shapes = self.symbol_responses(dly_ac, dly_b)
        for parity in (0, 1):
            for wire in range(3):
                for n in range(parity, count, 2):
                    if amplitude[n, wire]:
                        at = n * per_ui
                        pads[:, at:at + span] += amplitude[n, wire] * shapes[parity, wire]
        return t, pads

    def pairs(self, pads):
        return measure.pair_waveforms(*pads)

    # phase detector and residual skew

    def toggle_skews_ps(self, dly_ac, dly_b):
        """BC-to-CA delay of the toggle's rising and falling crossings apart (negative: B early)."""
        key = (int(dly_ac), int(dly_b))
        if key not in self._toggle_cache:
            levels = symbols.states_to_levels(symbols.toggle_states(TOGGLE_SYMBOLS))
            t, pads = self.waveform(levels, dly_ac, dly_b)
            pairs = self.pairs(pads)
            end = self.latency + (TOGGLE_SYMBOLS - 1) * UI
            skews, _ = measure.skew_edges(t, pairs['bc'], pairs['ca'], end - TOGGLE_READ * UI, end)
            self._toggle_cache[key] = skews
        return dict(self._toggle_cache[key])

    def toggle_skew_ps(self, dly_ac, dly_b):
        """The phase detector's delay, averaged over the rising and falling crossings."""
        skews = self.toggle_skews_ps(dly_ac, dly_b)
        return (skews['rising'] + skews['falling']) / 2

    def cal_res(self, dly_ac, dly_b):
        return int(self.toggle_skew_ps(dly_ac, dly_b) < 0)

    def residual_ps(self, dly_ac, dly_b):
        """Residual skew at the worse of the two edges."""
        return measure.worse_edge(self.toggle_skews_ps(dly_ac, dly_b))[0]

    # deterministic eye of a given stream

    def stream_eye(self, states, dly_ac, dly_b, first, count, phases=64):
        """Inner eye of each pair of the model waveform over sent states first..first+count-1, and the worst."""
        levels = symbols.states_to_levels(states)
        t, pads = self.waveform(levels, dly_ac, dly_b)
        signs = measure.sent_pair_signs(states)
        window = {name: sign[first:first + count] for name, sign in signs.items()}
        t_first = stream_start(t, pads, states, 0.0) + first * UI
        return measure.worst_pair_eye(t, self.pairs(pads), window, t_first, UI, phases)

    # statistical eye

    def pair_response(self, pair):
        i, j = PAIRS[pair]
        return self.response[:, i] - self.response[:, j]

    def centre_time(self, pair):
        """Middle of the half-height span of the pair's largest response, where its eye is sampled."""
        own = np.abs(self.pair_response(pair)).max(axis=0)
        above = np.nonzero(own >= own.max() / 2)[0]
        return float(self.time[above[0]] + self.time[above[-1]]) / 2

    def statistical_eye(self, dly_ac, dly_b, rj_rms=RJ_RMS, noise_rms=NOISE_RMS, ber=TARGET_BER):
        """Inner eye of each pair over every transition sequence in the response span, at `ber`."""
        figures = {}
        for pair in PAIRS:
            openings = np.minimum(*(self._pair_openings(pair, parity, dly_ac, dly_b, rj_rms, noise_rms, ber)
                                    for parity in (0, 1)))
            figures[pair] = (float(openings.max()), float((openings > 0).mean()), openings)
        eye = measure.worst_of_pairs({name: value[:2] for name, value in figures.items()})
        eye['pair_openings'] = {name: value[2] for name, value in figures.items()}
        return eye

    def _pair_openings(self, pair, parity, dly_ac, dly_b, rj_rms, noise_rms, ber):
        # The window follows the pair's wires by their mean delay, and moves once more onto the open part
        # when the best phase falls near its edge.
        delays = self.wire_delays_ps(dly_ac, dly_b, PARITY_EDGES[parity]) * 1e-12
        centre = self.centre_time(pair) + float(np.mean(delays[list(PAIRS[pair])]))
        i, j = PAIRS[pair]
        shapes = self.symbol_responses(dly_ac, dly_b)
        responses = shapes[:, :, i] - shapes[:, :, j]
        openings = self._openings_around(centre, pair, parity, responses, rj_rms, noise_rms, ber)
        top = np.nonzero(openings >= openings.max() - 0.01 * np.ptp(openings))[0]
        best = ((top[0] + top[-1]) / 2 + 0.5) / len(openings) - 0.5
        if abs(best) > 0.25:
            openings = self._openings_around(centre + best * UI, pair, parity, responses, rj_rms, noise_rms, ber)
        return openings

    def _openings_around(self, peak_time, pair, parity, responses, rj_rms, noise_rms, ber):
        state_list = list(symbols.STATES)
        levels = symbols.states_to_levels(state_list)
        amplitude = self.amplitudes(levels)
        sign = np.sign(levels @ np.array(_pair_vector(pair)))

        # cursors: symbol m after the sampled one contributes its parity's response at t - m UI
        reach = max(2, int(math.ceil(8 * rj_rms / PHASE_STEP)))
        phases = peak_time - UI / 2 + PHASE_STEP * np.arange(-reach, int(round(UI / PHASE_STEP)) + reach)
        first = int(math.floor((self.time[0] - peak_time) / UI)) - 1
        last = int(math.ceil((self.time[-1] - peak_time) / UI)) + 1
        offsets = np.arange(-last, -first + 1)
        # contribution[m, phase, state]
        contribution = np.zeros((len(offsets), len(phases), len(state_list)))
        for index, m in enumerate(offsets):
            for wire in range(3):
                at = phases[:, None] - m * UI
                h = np.interp(at, self.time, responses[(parity + m) % 2, wire], left=0.0, right=0.0)
                contribution[index] += h * amplitude[None, :, wire]

        # cursors below SPAN_SHARE of the main one are taken at their worst
        size = np.abs(contribution).max(axis=(1, 2))
        main = int(np.nonzero(offsets == 0)[0][0])
        keep = size >= SPAN_SHARE * size[main]
        keep[main] = True
        tail = np.abs(contribution[~keep]).max(axis=2).sum(axis=0)
        span = contribution[keep]
        span_main = int(np.nonzero(np.nonzero(keep)[0] == main)[0][0])

        bins = np.rint(span / VOLTAGE_BIN).astype(int)
        reach_bins = int(np.abs(bins).max(axis=2).sum(axis=0).max()) + int(math.ceil(9 * noise_rms / VOLTAGE_BIN)) + 1
        kernel = _gaussian_kernel(noise_rms / VOLTAGE_BIN)
        tops, bottoms = [], []
        for phase in range(len(phases)):
            plus, minus = _sequence_distributions(bins[:, phase, :], span_main, sign, 2 * reach_bins + 1,
                                                  reach_bins)
            tops.append(np.convolve(plus, kernel, mode='same'))
            bottoms.append(np.convolve(minus, kernel, mode='same'))
        tops, bottoms = np.array(tops), np.array(bottoms)

        # random jitter as a mixture of neighbouring phases
        weights = np.exp(-0.5 * (PHASE_STEP * np.arange(-reach, reach + 1) / rj_rms) ** 2) if rj_rms > 0 \
            else (np.arange(-reach, reach + 1) == 0).astype(float)
        weights /= weights.sum()
        count = len(phases) - 2 * reach
        openings = np.empty(count)
        volts = VOLTAGE_BIN * (np.arange(2 * reach_bins + 1) - reach_bins)
        for phase in range(count):
            plus = weights @ tops[phase:phase + 2 * reach + 1]
            minus = weights @ bottoms[phase:phase + 2 * reach + 1]
            below = np.cumsum(plus) / plus.sum()
            above = np.cumsum(minus[::-1])[::-1] / minus.sum()
            top = volts[np.nonzero(below > ber)[0][0]]
            bottom = volts[np.nonzero(above > ber)[0][-1]]
            openings[phase] = top - bottom - 2 * tail[reach + phase]
        return openings


def _pair_vector(pair):
    i, j = PAIRS[pair]
    vector = [0, 0, 0]
    vector[i], vector[j] = 1, -1
    return vector


def _gaussian_kernel(sigma_bins):
    if sigma_bins <= 0:
        return np.array([1.0])
    half = int(math.ceil(9 * sigma_bins))
    x = np.arange(-half, half + 1)
    kernel = np.exp(-0.5 * (x / sigma_bins) ** 2)
    return kernel / kernel.sum()


def _shift_rows(rows, offsets):
    """Each row moved by its own offset, rows[s, k - offsets[s]] at k and zero where that falls outside."""
    shifted = np.empty_like(rows)
    size = rows.shape[1]
    for row, (values, offset) in enumerate(zip(rows, offsets)):
        offset = int(offset)
        if offset >= 0:
            shifted[row, :offset] = 0.0
            shifted[row, offset:] = values[:size - offset]
        else:
            shifted[row, offset:] = 0.0
            shifted[row, :offset] = values[-offset:]
    return shifted


def _sequence_distributions(bins, main, sign, size, zero):
    """Distributions of the sum over every state sequence, split by the sampled pair's sign.

    The states form a chain in which each symbol moves to any of the five other states with equal
    probability, so each step is P'[s] = shift((sum P - P[s]) / 5, c[s]).
    """
    states = bins.shape[1]
    start = np.zeros((states, size))
    start[:, zero] = 1.0 / states
    chains = {None: _shift_rows(start, bins[0])}
    if main == 0:
        chains = _split(chains[None], sign)
    for cursor in range(1, len(bins)):
        moved = {}
        for tag, chain in chains.items():
            total = chain.sum(axis=0)
            moved[tag] = _shift_rows((total - chain) / (states - 1), bins[cursor])
        chains = _split(moved[None], sign) if cursor == main else moved
    return chains[1].sum(axis=0), chains[-1].sum(axis=0)


def _split(chain, sign):
    return {tag: np.where((sign == tag)[:, None], chain, 0.0) for tag in (1, -1)}


def stream_start(t, pads, states, start, step=2e-12, max_latency=16e-9):
    """Time of the first symbol at the far end, from the AB pair against its sent levels."""
    pair = pads[0] - pads[1]
    grid, ab = measure.on_grid(t, pair, step)
    sent = symbols.states_to_levels(states) @ np.array([1, -1, 0])
    index = np.clip(((grid - start) / UI).astype(int), 0, len(states) - 1)
    ideal = np.where(grid >= start, sent[index], 0.0)
    size = 2 * len(grid)
    scores = np.fft.irfft(np.fft.rfft(ab, size) * np.conj(np.fft.rfft(ideal, size)), size)
    lag = int(np.argmax(scores[:int(max_latency / step)])) * step
    return start + lag


def compare_with_lane(model, t, far, states, first, count, start, dly_ac, dly_b, phases=64):
    """Model eye against the lane's on the same sent states, pair by pair, in % of the lane's height and width.

    far holds the lane's three far-end pads, the states start at `start` at the rails. The errors are the
    largest over the three pairs.
    """
    t = np.asarray(t, dtype=float)
    far = [np.asarray(v, dtype=float) for v in far]
    if len(far) != 3:
        raise ModelError('three far-end waveforms are needed')
    if any(v.shape != t.shape for v in far):
        raise ModelError(f'far-end waveforms of {[len(v) for v in far]} points do not match {len(t)} times')
    signs = measure.sent_pair_signs(states)
    window = {name: sign[first:first + count] for name, sign in signs.items()}
    lane_first = stream_start(t, far, states, start) + first * UI
    lane = measure.worst_pair_eye(t, measure.pair_waveforms(*far), window, lane_first, UI, phases)
    modelled = model.stream_eye(states, dly_ac, dly_b, first, count, phases)

    errors = {}
    for pair in PAIRS:
        lane_height, lane_width = lane['pairs'][pair]
        model_height, model_width = modelled['pairs'][pair]
        if lane_height <= 0 or lane_width <= 0:
            raise ModelError(f'the lane eye is closed on {pair.upper()} ({lane_height * 1e3:.3g} mV, '
                             f'{lane_width:.3g} UI), so no error can be taken against it')
        errors[pair] = (100 * abs(model_height - lane_height) / lane_height,
                        100 * abs(model_width - lane_width) / lane_width)

    # largest error of each kind over the pairs
    height_pair = max(sorted(errors), key=lambda pair: errors[pair][0])
    width_pair = max(sorted(errors), key=lambda pair: errors[pair][1])
    return {'model_height_error_pct': errors[height_pair][0], 'height_error_pair': height_pair,
            'model_width_error_pct': errors[width_pair][1], 'width_error_pair': width_pair,
            'errors': errors, 'lane': lane, 'model': modelled}


class SkewModel:
    """Phase detector and residual of the model for the cocotb plant."""

    def __init__(self, model, npz):
        self.model = model
        self.npz = str(npz)

    @classmethod
    def from_spec(cls, spec):
        if spec.get('kind', 'model') != 'model':
            raise ModelError(f'skew kind {spec.get("kind")!r} is not "model"')
        if 'npz' not in spec:
            raise ModelError('skew model spec names no npz')
        runs = pulses.load(spec['npz'])
        return cls(Model(runs, spec.get('b_offset_ps', 0.0), spec.get('mid_offset_pct', 0.0)), spec['npz'])

    def to_spec(self):
        return {'kind': 'model', 'npz': str(pathlib.Path(self.npz).resolve()),
                'b_offset_ps': self.model.b_offset_ps, 'mid_offset_pct': self.model.mid_offset_pct}

    def cal_res(self, dly_ac, dly_b):
        return self.model.cal_res(dly_ac, dly_b)

    def residual_ps(self, dly_ac, dly_b):
        return self.model.residual_ps(dly_ac, dly_b)

    def toggle_skews_ps(self, dly_ac, dly_b):
        return self.model.toggle_skews_ps(dly_ac, dly_b)
