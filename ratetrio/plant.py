"""Plants that answer CAL_RES and zcal_out while the logic's loops run around them."""
import json
import math
import random
from pathlib import Path

from ratetrio.delay import CODES, DelaySweepError, read_results

SKEW_KINDS = ('table', 'model')
IMPEDANCE_KINDS = ('table', 'replica')
DETECTORS = ('averaged', 'rising')
PULLUP_TRIP = 0.75
ZCAL_CODES = 128


class PlantError(Exception):
    pass


def _number(spec, key, default, where):
    value = spec.get(key, default)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlantError(f'{where}: {key} must be a finite number, got {value!r}')
    return float(value)


class SampleErrors:
    """Wrong samples laid over a clean answer: one in every N, a random rate, or stuck."""

    def __init__(self, spec, where):
        self.every = int(_number(spec, 'every', 0, where))
        self.error_rate = _number(spec, 'error_rate', 0.0, where)
        self.stuck = spec.get('stuck')
        if self.every < 0:
            raise PlantError(f'{where}: every must be 0 or more')
        if not 0 <= self.error_rate <= 1:
            raise PlantError(f'{where}: error_rate must lie in 0..1')
        if self.stuck not in (None, 0, 1):
            raise PlantError(f'{where}: stuck must be 0, 1 or absent')
        self.random = random.Random(int(_number(spec, 'seed', 1, where)))
        self.count = 0

    def apply(self, clean):
        self.count += 1
        if self.stuck is not None:
            return self.stuck
        wrong = self.every and self.count % self.every == 0
        if self.error_rate and self.random.random() < self.error_rate:
            wrong = not wrong
        return int(clean) ^ int(bool(wrong))


class SkewTable:
    """Both delay lines from per-code tables, wire B offset, C's mid level error and a phase detector.

    In the toggle pattern A falls and B rises on ckd's rising edge, and A rises and B falls on its
    falling edge. An error e of C's mid level (fraction of swing) moves the rising pair crossings by
    +e and the falling ones by -e times the far-end edge time, so the averaged detector cancels it.
    """

    def __init__(self, spec, base):
        where = 'skew'
        names = {'delays', 'delays_ac', 'delays_b'} & set(spec)
        if 'delays' in spec:
            tables = {'ac': spec['delays'], 'b': spec['delays']}
        elif {'delays_ac', 'delays_b'} <= names:
            tables = {'ac': spec['delays_ac'], 'b': spec['delays_b']}
        else:
            raise PlantError(f'{where}: needs delays, or delays_ac and delays_b')
        self.lines = {}
        for line, name in tables.items():
            try:
                self.lines[line] = read_results(Path(base) / name)
            except DelaySweepError as error:
                raise PlantError(f'{where}: {error}') from None
        self.b_offset_ps = _number(spec, 'b_offset_ps', 0.0, where)
        self.mid_offset = _number(spec, 'mid_offset', 0.0, where)
        self.edge_ps = _number(spec, 'edge_ps', 200.0, where)
        self.detector = spec.get('detector', 'averaged')
        if self.detector not in DETECTORS:
            raise PlantError(f'{where}: unknown detector {self.detector!r}')

    def delay_ps(self, dly_ac, dly_b):
        for code in (dly_ac, dly_b):
            if not 0 <= code < CODES:
                raise PlantError(f'delay code {code} outside 0..{CODES - 1}')
        ac, b = self.lines['ac'], self.lines['b']
        shift = 2 * self.mid_offset * self.edge_ps
        rising = b.rise[dly_b] + self.b_offset_ps - ac.rise[dly_ac] + shift
        falling = b.fall[dly_b] + self.b_offset_ps - ac.fall[dly_ac] - shift
        if self.detector == 'rising':
            return rising
        return (rising + falling) / 2

    def residual_ps(self, dly_ac, dly_b):
        ac, b = self.lines['ac'], self.lines['b']
        average_b = (b.rise[dly_b] + b.fall[dly_b]) / 2 + self.b_offset_ps
        return abs(average_b - (ac.rise[dly_ac] + ac.fall[dly_ac]) / 2)

    def cal_res(self, dly_ac, dly_b):
        return int(self.delay_ps(dly_ac, dly_b) < 0)


class ImpedanceTable:
    """Ideal replica legs of unit resistance against R_ext, with a comparator offset that swaps."""

    def __init__(self, spec):
        where = 'impedance'
        self.vdd = _number(spec, 'vdd', 1.8, where)
        self.unit_pu_ohm = _number(spec, 'unit_pu_ohm', 8000.0, where)
        self.unit_pd_ohm = _number(spec, 'unit_pd_ohm', 8000.0, where)
        self.mid_ohm = _number(spec, 'mid_ohm', 200.0, where)
        self.offset_v = _number(spec, 'offset_v', 0.0, where)
        rext = spec.get('rext_ohm', 300.0)
        if rext in ('open', 'short'):
            self.rext_ohm = rext
        else:
            self.rext_ohm = _number(spec, 'rext_ohm', 300.0, where)
            if self.rext_ohm <= 0:
                raise PlantError(f'{where}: rext_ohm must be positive, or "open" or "short"')
        for key in ('unit_pu_ohm', 'unit_pd_ohm', 'mid_ohm', 'vdd'):
            if getattr(self, key) <= 0:
                raise PlantError(f'{where}: {key} must be positive')

    def margin_v(self, sel_pd, swap, code_pu, code_pd):
        """Comparator input in volts, positive when the target is reached."""
        for code in (code_pu, code_pd):
            if not 0 <= code < ZCAL_CODES:
                raise PlantError(f'replica code {code} outside 0..{ZCAL_CODES - 1}')
        offset = -self.offset_v if swap else self.offset_v
        if not sel_pd:
            return self._pullup_node(code_pu) - PULLUP_TRIP * self.vdd + offset
        return self.vdd / 2 - self._stack_midpoint(code_pu, code_pd) + offset

    def _pullup_node(self, code_pu):
        if code_pu == 0 or self.rext_ohm == 'short':
            return 0.0
        if self.rext_ohm == 'open':
            return self.vdd
        r_pu = self.unit_pu_ohm / code_pu
        return self.vdd * self.rext_ohm / (self.rext_ohm + r_pu)

    def _stack_midpoint(self, code_pu, code_pd):
        if code_pu == 0:
            return 0.0
        if code_pd == 0:
            return self.vdd
        r_pu = self.unit_pu_ohm / code_pu
        r_pd = self.unit_pd_ohm / code_pd
        current = self.vdd / (r_pu + self.mid_ohm + r_pd)
        return (self.vdd - current * r_pu + current * r_pd) / 2

    def trip_pullup(self):
        """Continuous pull-up count where the comparator trips without offset, or None."""
        if self.rext_ohm in ('open', 'short'):
            return None
        return (PULLUP_TRIP / (1 - PULLUP_TRIP)) * self.unit_pu_ohm / self.rext_ohm

    def trip_pulldown(self, code_pu):
        return code_pu * self.unit_pd_ohm / self.unit_pu_ohm

    def zcal_out(self, sel_pd, swap, code_pu, code_pd):
        return int(self.margin_v(sel_pd, swap, code_pu, code_pd) >= 0)


class DetectorNoise:
    """Gaussian noise on the BC-to-CA delay of every sample, and the first decision's samples inverted."""

    def __init__(self, spec, skew):
        where = 'skew'
        self.rms_ps = _number(spec, 'noise_ps', 0.0, where)
        if self.rms_ps < 0:
            raise PlantError(f'{where}: noise_ps must be 0 or more')
        if self.rms_ps and 'seed' not in spec:
            raise PlantError(f'{where}: noise_ps needs a seed')
        if self.rms_ps and not hasattr(skew, 'delay_ps'):
            raise PlantError(f'{where}: noise_ps needs a skew kind that gives the delay')
        # its own stream, so that adding sample errors to a noisy plant leaves the noise as it was
        self.random = random.Random(f'detector noise {int(_number(spec, "seed", 1, where))}')
        self.invert_first = spec.get('invert_first_decision', False)
        if not isinstance(self.invert_first, bool):
            raise PlantError(f'{where}: invert_first_decision must be true or false')
        self.stepped = False

    def apply(self, skew, dly_ac, dly_b):
        if self.rms_ps:
            value = int(skew.delay_ps(dly_ac, dly_b) + self.random.gauss(0.0, self.rms_ps) < 0)
        else:
            value = int(skew.cal_res(dly_ac, dly_b))

        # the first decision is taken at codes 0/0, before either code has moved
        self.stepped = self.stepped or (dly_ac, dly_b) != (0, 0)
        return value ^ int(self.invert_first and not self.stepped)


class Plant:
    def __init__(self, spec, base='.'):
        if not isinstance(spec, dict):
            raise PlantError('a plant is a JSON object with "skew" and/or "impedance"')
        unknown = set(spec) - {'skew', 'impedance', 'about'}
        if unknown:
            raise PlantError(f'unknown plant keys {sorted(unknown)}')
        self.skew = self._skew(spec['skew'], base) if 'skew' in spec else None
        self.impedance = self._impedance(spec['impedance']) if 'impedance' in spec else None
        self.skew_errors = SampleErrors(spec.get('skew', {}), 'skew')
        self.impedance_errors = SampleErrors(spec.get('impedance', {}), 'impedance')
        self.detector_noise = DetectorNoise(spec['skew'], self.skew) if 'skew' in spec else None

    @staticmethod
    def _skew(spec, base):
        kind = spec.get('kind')
        if kind == 'table':
            return SkewTable(spec, base)
        if kind == 'model':
            from ratetrio.model import SkewModel
            return SkewModel.from_spec(spec)
        raise PlantError(f'skew: unknown kind {kind!r}, expected one of {SKEW_KINDS}')

    @staticmethod
    def _impedance(spec):
        kind = spec.get('kind')
        if kind == 'table':
            return ImpedanceTable(spec)
        if kind == 'replica':
            from ratetrio.calibration import ReplicaModel
            return ReplicaModel.from_spec(spec)
        raise PlantError(f'impedance: unknown kind {kind!r}, expected one of {IMPEDANCE_KINDS}')

    def clean_cal_res(self, dly_ac, dly_b):
        if self.skew is None:
            raise PlantError('this plant has no skew part')
        return int(self.skew.cal_res(dly_ac, dly_b))

    def cal_res(self, dly_ac, dly_b):
        if self.skew is None:
            raise PlantError('this plant has no skew part')
        for code in (dly_ac, dly_b):
            if not 0 <= code < CODES:
                raise PlantError(f'delay code {code} outside 0..{CODES - 1}')
        return self.skew_errors.apply(self.detector_noise.apply(self.skew, dly_ac, dly_b))

    def clean_zcal_out(self, sel_pd, swap, code_pu, code_pd):
        if self.impedance is None:
            raise PlantError('this plant has no impedance part')
        return int(self.impedance.zcal_out(sel_pd, swap, code_pu, code_pd))

    def zcal_out(self, sel_pd, swap, code_pu, code_pd):
        return self.impedance_errors.apply(self.clean_zcal_out(sel_pd, swap, code_pu, code_pd))

    def crossing(self):
        """Code that training should keep on the clean plant, as (dir, code), or (dir, None)."""
        direction = self.clean_cal_res(0, 0)
        for code in range(1, CODES):
            codes = (0, code) if direction else (code, 0)
            if self.clean_cal_res(*codes) != direction:
                return direction, code
        return direction, None


def load(path, skew=None):
    """A plant file, with the keys of skew (a seed or B's offset, say) put over its skew part."""
    path = Path(path)
    if not path.is_file():
        raise PlantError(f'{path}: no such plant file')
    try:
        spec = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlantError(f'{path}: not JSON ({error})') from None
    try:
        if skew:
            if not isinstance(spec.get('skew'), dict):
                raise PlantError('skew keys given for a plant with no skew part')
            spec['skew'].update(skew)
        return Plant(spec, base=path.parent)
    except PlantError as error:
        raise PlantError(f'{path}: {error}') from None
