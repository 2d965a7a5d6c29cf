"""Runs of the control logic in Icarus under cocotb, and bench `logic`."""
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from ratetrio import calibration, symbols
from ratetrio.delay import CODES
from ratetrio.plant import Plant, load

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / 'rtl').glob('*.sv'))
BENCH_DIR = ROOT / 'tests' / 'logic'
CASES = ROOT / 'tests' / 'cases' / 'logic'
TOP = 'tb_trio'
ALPHA = {'short': 6, 'long': 13}
RESET_KEY = 'reset_unknown_outputs'


class LogicRunError(Exception):
    pass


def driver_codes(units, alpha):
    """Main and post units for N units and alpha in 1/64, as the RTL clamps them."""
    if not 0 <= units <= 127 or not 0 <= alpha <= 63:
        raise ValueError(f'units {units} or alpha {alpha} out of range')
    post = (alpha * units + 32) >> 6
    limit = min((units - 11) >> 1 if units >= 11 else 0, 31)
    post = min(post, limit)
    return units - post, post


# close-vote limit of trio_train
CLOSE_JUDGED_AFTER = 6
CLOSE_LIMIT = (3, 8)


def close_limit_exceeded(decisions, closes):
    return decisions >= CLOSE_JUDGED_AFTER and closes * CLOSE_LIMIT[1] > decisions * CLOSE_LIMIT[0]


def firm_codes_needed(decisions):
    # a flip too early for the close-vote limit to be judged needs a third firm code
    return 2 if decisions >= CLOSE_JUDGED_AFTER else 3


def train_twin(decide):
    """Training decided as the RTL decides it.

    decide(dly_ac, dly_b) gives the samples of one decision, or a bare 0/1 for a decision whose
    samples all agree.
    """
    decisions = closes = 0
    before = (0, 0)
    direction = None
    restarted = False
    disagreements = 0
    firm_codes = 0
    code = 0
    state = 'first'
    rechecked_again = False

    def ended(code):
        return {'train_done': int(code > 0), 'train_fail': int(code == 0), 'train_dir': direction, 'code': code}

    while True:
        if state in ('first', 'recheck'):
            codes = (0, 0)
        else:
            codes = (0, code) if direction else (code, 0)
        decision, close, firm = _vote(decide(*codes))
        counted = (decisions, closes)
        decisions += 1
        closes += close
        flipped = decision != direction

        if state == 'first':
            direction = decision
            code, state = 1, 'step'

        elif state == 'step':
            if not flipped:
                if code == 63:
                    return ended(0)
                code += 1
            elif code >= 62:
                return ended(0)
            else:
                before, firm_codes = counted, 0
                crossing = code
                code, state = code + 1, 'confirm'

        elif state == 'confirm':
            if flipped and firm and firm_codes + 1 < firm_codes_needed(before[0]):
                firm_codes += 1
                code += 1
            elif flipped and firm:
                if close_limit_exceeded(*before):
                    return ended(0)
                if crossing == 1 and not restarted:
                    state = 'recheck'
                elif crossing >= 2:
                    state = 'back'
                    code = crossing - 1
                else:
                    return ended(crossing)
            elif flipped:
                # a close vote in the new sign: the two codes after it must win firmly instead
                if code >= 62:
                    return ended(0)
                firm_codes = 0
                code += 1
            else:
                if disagreements == 4:
                    return ended(0)
                disagreements += 1
                code, state = crossing, 'step'

        elif state == 'back':
            # the code below the flip is kept only on a firm vote in the new sign
            return ended(code if flipped and firm else crossing)

        else:
            # code 0 again after a flip at code 1, twice on a close vote: a firm opposite result
            # restarts the other way
            if close and not rechecked_again:
                rechecked_again = True
                continue
            if not (flipped and firm):
                return ended(1)
            direction = decision
            restarted = True
            decisions, closes = 1, close
            disagreements = 0
            code, state = 1, 'step'


def trained_code(result):
    return result['dly_b'] if result['train_dir'] else result['dly_ac']


def twin_result(twin):
    """A twin's ending in the form of a bench result, DCODE included."""
    line = 'dly_b' if twin['train_dir'] else 'dly_ac'
    result = {'train_done': twin['train_done'], 'train_fail': twin['train_fail'], 'train_dir': twin['train_dir'],
              'dly_ac': 0, 'dly_b': 0, 'dcode_ac': 0, 'dcode_b': 0}
    result[line] = result[line.replace('dly', 'dcode')] = twin['code']
    return result


def _vote(samples):
    """Decision, close vote (won by one sample) and firm vote (all but one sample agree)."""
    if isinstance(samples, (int, np.integer)):
        if samples not in (0, 1):
            raise ValueError(f'a decision must be 0 or 1, not {samples}')
        return int(samples), 0, 1
    samples = [int(sample) for sample in samples]
    if not samples or set(samples) - {0, 1}:
        raise ValueError(f'samples of a decision must be 0 or 1, got {samples}')
    count = len(samples)
    ones = sum(samples)
    decision = int(2 * ones > count)
    won = ones if decision else count - ones
    return decision, int(abs(2 * ones - count) == 1), int(won >= count - 1)


def majority(sample, samples=5):
    """A decision from consecutive samples, as trio_decide takes them."""
    return int(2 * sum(sample() for _ in range(samples)) > samples)


def sampled(sample, samples=5):
    """The consecutive samples of one decision, for the training twin's noise check."""
    return [sample() for _ in range(samples)]


def noise_statistics(path, error_rate, trials, samples=5):
    """Outcomes of the training twin over seeds 0..trials-1 of a plant with random sample errors."""
    direction, _ = _reference_crossing(path)
    counts = {'done_within_one_step': 0, 'train_fail': 0, 'false_successes': 0, 'wrong_line': 0}
    for seed in range(trials):
        plant = _plant_spec(path, skew={'error_rate': error_rate, 'seed': seed})
        twin = train_twin(lambda dly_ac, dly_b: sampled(lambda: plant.cal_res(dly_ac, dly_b), samples))
        if twin['train_fail']:
            counts['train_fail'] += 1
            continue
        if within_one_step(path, twin_result(twin)):
            counts['done_within_one_step'] += 1
        else:
            counts['false_successes'] += 1
            counts['wrong_line'] += twin['train_dir'] != direction
    return counts


def detector_noise_statistics(path, offset_ps, trials, samples=5):
    """Endings of the training twin over seeds 0..trials-1 of a detector noise plant, as the bench
    judges them."""
    either_side = abs(offset_ps) <= json.loads(Path(path).read_text())['skew']['noise_ps']
    counts = {'done': 0, 'fail': 0, 'off': 0}
    for seed in range(trials):
        skew = {'b_offset_ps': offset_ps, 'seed': seed}
        plant = _plant_spec(path, skew=skew)
        twin = train_twin(lambda dly_ac, dly_b: sampled(lambda: plant.cal_res(dly_ac, dly_b), samples))
        counts[judge_train(path, twin_result(twin), skew, either_side)] += 1
    return counts


def _cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Simulator:
    """One Icarus compile of the testbench, then any number of cocotb runs of job lists."""

    def __init__(self, workdir):
        from cocotb_tools.runner import get_runner

        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.runner = get_runner('icarus')
        self.build_dir = self.workdir / 'sim_build'
        self.runs = 0
        log = self.workdir / 'build.log'
        try:
            self.runner.build(sources=[*RTL, BENCH_DIR / f'{TOP}.sv'], hdl_toplevel=TOP,
                              build_dir=self.build_dir, timescale=('1ns', '1ps'), always=True,
                              log_file=log)
        except Exception as error:
            raise LogicRunError(f'Icarus compile failed ({error}), see {log}') from None

    def run(self, jobs):
        self.runs += 1
        run_dir = self.workdir / f'run{self.runs}'
        run_dir.mkdir(exist_ok=True)
        jobs_path = run_dir / 'jobs.json'
        results_path = run_dir / 'results.json'
        if results_path.exists():
            results_path.unlink()
        jobs_path.write_text(json.dumps(jobs, indent=1))
        # the runner hands this process's sys.path to the simulator's Python
        for folder in (str(BENCH_DIR), str(ROOT)):
            if folder not in sys.path:
                sys.path.insert(0, folder)
        log = run_dir / 'sim.log'
        try:
            xml = self.runner.test(test_module='trio_bench', hdl_toplevel=TOP, build_dir=self.build_dir,
                                   test_dir=run_dir, seed=1, log_file=log,
                                   extra_env={'TRIO_JOBS': str(jobs_path), 'TRIO_RESULTS': str(results_path)})
        except Exception as error:
            raise LogicRunError(f'cocotb run failed ({error}), see {log}') from None

        from cocotb_tools.runner import get_results
        tests, failed = get_results(Path(xml))
        if tests != 1 or failed or not results_path.is_file():
            raise LogicRunError(f'cocotb run failed ({failed} of {tests} tests), see {log}')
        results = json.loads(results_path.read_text())
        if len(results) != len(jobs):
            raise LogicRunError(f'{len(jobs)} jobs gave {len(results)} results, see {log}')
        return results


def _plant_path(path):
    path = Path(path).resolve()
    load(path)
    return str(path)


def train(plant_paths, workdir):
    jobs = [{'job': 'train', 'plant': _plant_path(path)} for path in plant_paths]
    results = Simulator(workdir).run(jobs)
    keys = ('dly_ac', 'dly_b', 'train_done', 'train_fail', 'train_dir')
    return [{key: result[key] for key in keys} for result in results]


def calibrate(plant_path, workdir, preset='long'):
    if preset not in ('short', 'long', 'register'):
        raise ValueError(f'unknown preset {preset!r}')
    result = Simulator(workdir).run([{'job': 'calibrate', 'plant': _plant_path(plant_path), 'preset': preset}])[0]
    keys = ('main_pu', 'post_pu', 'main_pd', 'post_pd', 'zcal_done', 'zcal_fail')
    out = {key: result[key] for key in keys}
    out.update(zcode_pu=result['zcode_pu'], zcode_pd=result['zcode_pd'])
    return out


def record_rails(workdir, toggle_words, prbs_words):
    if toggle_words < 0 or prbs_words < 0 or toggle_words + prbs_words == 0:
        raise ValueError('need a positive number of words')
    job = {'job': 'rails', 'toggle_words': int(toggle_words), 'prbs_words': int(prbs_words)}
    result = Simulator(workdir).run([job])[0]
    return {name: np.array(result[name], dtype=int) for name in symbols.RAIL_NAMES}


RESET_FIGURES = ('output_bits', 'unknown_held', 'wrong_held', 'unknown_released', 'unknown_mid_held',
                 'wrong_mid_held', 'unknown_mid_released', 'training_errors', 'unknown_outputs')


def reset_test(workdir):
    """Icarus reset test: output bits that were X or Z, or off their reset value, in each phase."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / 'tb_reset.vvp'
    compile_run = subprocess.run(['iverilog', '-g2012', '-o', str(image), *map(str, RTL),
                                  str(BENCH_DIR / 'tb_reset.sv')], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise LogicRunError(f'reset test compile failed:\n{compile_run.stderr}')
    run = subprocess.run(['vvp', '-n', str(image)], capture_output=True, text=True)
    (workdir / 'reset.log').write_text(run.stdout + run.stderr)
    return read_reset_figures(run.stdout, run.returncode, workdir / 'reset.log')


def read_reset_figures(text, returncode=0, log='the reset log'):
    figures = {}
    for name in RESET_FIGURES:
        found = re.findall(rf'^reset_{name} = (\d+)$', text, re.MULTILINE)
        if len(found) != 1:
            raise LogicRunError(f'reset test did not print reset_{name} once, see {log}')
        figures[name] = int(found[0])
    if returncode != 0:
        raise LogicRunError(f'reset test did not finish, see {log}')
    return figures


def check_reset(figures):
    """Reset cases: held after a few cycles, released, and asserted in the middle of training."""
    held = figures['unknown_held'] + figures['wrong_held']
    mid = figures['unknown_mid_held'] + figures['wrong_mid_held'] + figures['unknown_mid_released'] \
        + figures['training_errors']
    bits = figures['output_bits']
    return [
        ('reset_held', held == 0, f'{figures["unknown_held"]} of {bits} output bits unknown and '
                                   f'{figures["wrong_held"]} off their reset value while reset is held'),
        ('reset_release', figures['unknown_released'] == 0,
         f'{figures["unknown_released"]} output bits unknown after the release, in every mode'),
        ('reset_mid_training', mid == 0,
         f'reset during training: {figures["unknown_mid_held"]} bits unknown and {figures["wrong_mid_held"]} '
         f'off their reset value while held, {figures["unknown_mid_released"]} unknown after the release, '
         f'{figures["training_errors"]} checks of the stopped training failed'),
    ]


# bench cases
TRAIN_CASES = [
    ('b_late_tt', 'done'), ('b_late_ss', 'done'), ('b_late_ff', 'done'),
    ('b_early_tt', 'done'), ('b_early_ss', 'done'), ('b_early_ff', 'done'),
    ('glitch_one_in_five', 'done'), ('error_rate_5', 'done'), ('error_rate_50', 'fail'),
    ('stuck_high', 'fail'), ('stuck_low', 'fail'), ('beyond_range', 'fail'),
    ('first_decision_inverted', 'either'),
]
# TIMING with one unit of time-out (2048 cycles) and 255 cycles a step
TIMEOUT_CASE = ('time_out', 'b_late_tt', (1 << 20) | (128 << 12) | (5 << 8) | 255)

# B near A with 2 ps rms of detector noise, 20 trainings each on seeds of their own. Within the noise
# the first decision may go either way, so there a training also passes on the other side of code 0
# with at most one step left.
NOISE_CORNERS = ('tt', 'ss', 'ff')
NOISE_OFFSETS_PS = (0.0, 2.0, -2.0, 5.0, -5.0)
NOISE_TRAININGS = 20

# Sample errors at 10 and 20 % with B 100 ps late at tt, 1000 seeds each. These only give figures, so
# they run on 2 cycles a step and 4 of settle, which the decisions do not depend on.
ERROR_RATES = (0.1, 0.2)
ERROR_RATE_SEEDS = range(1, 1001)
ERROR_RATE_TIMING = (4 << 20) | (4 << 12) | (5 << 8) | 2

ZCAL_CASES = [
    ('zcal_nominal', 'done'), ('zcal_trip_0p3', 'done'), ('zcal_trip_0p7', 'done'),
    ('zcal_offset_30mv', 'done'), ('zcal_error_rate_5', 'done'),
    ('rext_open', 'fail'), ('rext_short', 'fail'),
    ('zcal_stuck_high', 'fail'), ('zcal_stuck_low', 'fail'),
]
# TIMING with one unit of impedance loop time-out (2048 cycles)
ZCAL_TIMEOUT_CASE = ('zcal_time_out', 'zcal_nominal', (1 << 26) | (4 << 20) | (128 << 12) | (5 << 8) | 64)
RESET_ZCODE = (80, 80)
SAMPLE_KEYS = ('every', 'error_rate', 'stuck', 'noise_ps', 'invert_first_decision')


def _plant_spec(path, **changes):
    spec = json.loads(Path(path).read_text())
    for part, values in changes.items():
        for key, value in values.items():
            if value is None:
                spec[part].pop(key, None)
            else:
                spec[part][key] = value
    return Plant(spec, base=Path(path).parent)


def _clean(path, part, skew=None):
    return _plant_spec(path, **{part: {**(skew or {}), **dict.fromkeys(SAMPLE_KEYS)}})


def _is_clean(path, part, skew=None):
    spec = {**json.loads(Path(path).read_text())[part], **(skew or {})}
    return 'stuck' not in spec and not any(spec.get(key) for key in SAMPLE_KEYS)


def _reference(path, skew=None):
    """The plant without sample errors, noise or C's mid level error, which the averaged detector must see."""
    return _plant_spec(path, skew={**(skew or {}), 'mid_offset': None, **dict.fromkeys(SAMPLE_KEYS)})


def _reference_crossing(path, skew=None):
    return _reference(path, skew).crossing()


def residual_steps(path, result, skew=None):
    """Clean residual skew at the stored codes, in steps of the trained line into its stored code."""
    line = 'b' if result['train_dir'] else 'ac'
    code = result[f'dly_{line}']
    if not 1 <= code < CODES:
        raise ValueError(f'no trained code to judge: dly_{line} {code}')
    plant = _reference(path, skew)
    table = plant.skew.lines[line]
    step = (table.rise[code] + table.fall[code] - table.rise[code - 1] - table.fall[code - 1]) / 2
    return plant.skew.residual_ps(result['dly_ac'], result['dly_b']) / step


def within_one_step(path, result, skew=None):
    # a matched board trained to code 1 leaves exactly one step, up to rounding
    return residual_steps(path, result, skew) <= 1 + 1e-9


def replay_twin(votes, result, code):
    """Run the training twin on the samples of each RTL decision, in the RTL's order."""
    votes = [(tuple(codes), samples) for codes, samples in votes]
    taken = []

    def decide(dly_ac, dly_b):
        index = len(taken)
        if index >= len(votes) or votes[index][0] != (dly_ac, dly_b):
            raise LogicRunError(f'twin decides at {dly_ac}/{dly_b} where the RTL took decision {index} '
                                f'at {votes[index][0] if index < len(votes) else "none"}')
        taken.append(votes[index][1])
        return votes[index][1]

    try:
        twin = train_twin(decide)
    except (LogicRunError, ValueError) as error:
        return False, str(error)
    same = len(taken) == len(votes) and \
        (twin['train_done'], twin['train_fail'], twin['train_dir'], twin['code']) == \
        (result['train_done'], result['train_fail'], result['train_dir'], code if result['train_done'] else 0)
    return same, f'{twin} after {len(taken)} of {len(votes)} decisions'


def judge_train(path, result, skew=None, either_side=False):
    """How a training ended against the clean plant: 'fail', 'done' within one code of the crossing
    (or, with either_side, anywhere with at most one step left), 'off' for any other train_done, or
    'broken' for an ending that is neither, or codes that disagree with DCODE."""
    direction, crossing = _reference_crossing(path, skew)
    code = trained_code(result)
    other = result['dly_ac'] if result['train_dir'] else result['dly_b']
    if result['train_fail'] == 1 and result['train_done'] == 0:
        codes = (result['dly_ac'], result['dly_b'], result['dcode_ac'], result['dcode_b'])
        return 'fail' if codes == (0, 0, 0, 0) else 'broken'
    if result['train_done'] != 1 or result['train_fail'] != 0 or other != 0 or code == 0 \
            or (result['dcode_ac'], result['dcode_b']) != (result['dly_ac'], result['dly_b']):
        return 'broken'
    if crossing is not None and result['train_dir'] == direction and abs(code - crossing) <= 1:
        return 'done'
    if either_side and within_one_step(path, result, skew):
        return 'done'
    return 'off'


def check_train(path, expect, result, compare_twin=True):
    direction, crossing = _reference_crossing(path)
    code = trained_code(result)
    ending = judge_train(path, result)
    passed = ending in {'done': ('done',), 'fail': ('fail',), 'either': ('done', 'fail')}[expect]
    outcome = 'train_done' if result['train_done'] else 'train_fail' if result['train_fail'] else 'neither'
    detail = (f'{outcome}, dir {result["train_dir"]}, dly_ac {result["dly_ac"]}, dly_b {result["dly_b"]}, '
              f'crossing {crossing} (dir {direction}), expected {expect}, {result["cycles"]} cycles')

    # without sample errors the twin must reach the same code, decision for decision
    if compare_twin and _is_clean(path, 'skew'):
        twin = train_twin(_clean(path, 'skew').clean_cal_res)
        same = (twin['train_done'], twin['train_fail'], twin['train_dir'], twin['code']) == \
            (result['train_done'], result['train_fail'], result['train_dir'], code if result['train_done'] else 0)
        passed = passed and same
        detail += f', twin {"agrees" if same else "differs: " + str(twin)}'

    closes = sum(_vote(samples)[1] for _, samples in result['votes'])
    detail += f', {closes} of {len(result["votes"])} votes close'

    # with sample errors the twin must end the same way on the samples the RTL took
    if compare_twin and not _is_clean(path, 'skew'):
        same, replayed = replay_twin(result['votes'], result, code)
        passed = passed and same
        detail += f', twin on the same samples {"agrees" if same else "differs: " + replayed}'
    return passed, detail


def check_noise(path, offset_ps, seeds, results):
    """Trainings of one B offset with detector noise, one for each seed."""
    either_side = abs(offset_ps) <= json.loads(Path(path).read_text())['skew']['noise_ps']
    endings, replayed, residuals = [], 0, []
    for seed, result in zip(seeds, results):
        skew = {'b_offset_ps': offset_ps, 'seed': seed}
        endings.append(judge_train(path, result, skew, either_side))
        code = trained_code(result)
        replayed += replay_twin(result['votes'], result, code)[0]
        if result['train_done'] and code:
            residuals.append(residual_steps(path, result, skew))
    done = endings.count('done')
    passed = len(results) == len(seeds) and done == len(results) and replayed == len(results)
    rule = 'within one code of the crossing, or on either side of code 0 with at most one step left' \
        if either_side else 'within one code of the crossing'
    missed = [seed for seed, ending in zip(seeds, endings) if ending != 'done']
    detail = (f'{done} of {len(results)} train_done {rule}, twin agrees on {replayed}, '
              f'largest residual {max(residuals, default=0):.2f} steps')
    return passed, detail + (f', missed at seeds {missed}' if missed else '')


def error_rate_figures(path, rate, results):
    """Outcomes of the seeded trainings at one sample error rate, the twin on the RTL's samples, and
    endings that are neither a train_done nor a clean train_fail."""
    counts = {'done': 0, 'fail': 0, 'false': 0, 'wrong_line': 0, 'largest_ps': 0.0, 'twin_differs': 0,
              'broken': 0}
    direction, _ = _reference_crossing(path)
    reference = _reference(path)
    for seed, result in zip(ERROR_RATE_SEEDS, results):
        skew = {'error_rate': rate, 'seed': seed}
        code = trained_code(result)
        counts['twin_differs'] += not replay_twin(result['votes'], result, code)[0]
        ending = judge_train(path, result, skew)
        if ending == 'fail':
            counts['fail'] += 1
            continue
        if ending == 'broken':
            counts['broken'] += 1
            continue
        if within_one_step(path, result, skew):
            counts['done'] += 1
            continue
        counts['false'] += 1
        counts['wrong_line'] += result['train_dir'] != direction
        counts['largest_ps'] = max(counts['largest_ps'], reference.skew.residual_ps(result['dly_ac'], result['dly_b']))
    return counts


# Quantisation of one step at the lowest count (1/56) and the comparator after swapping, from the
# impedance budget of the architecture. A comparator offset case is judged against this, because the
# mean of two first-reached codes rounds up and the replica's curvature adds to it.
OFFSET_BUDGET = 1 / 56 + 0.005


def replay_calibration(votes, result):
    """Run calibration.calibrate on the samples of each RTL decision, in the RTL's order."""
    votes = [(tuple(codes), samples) for codes, samples in votes]
    taken = []

    def reached(sel_pd, swap, code_pu, code_pd):
        index = len(taken)
        codes = (sel_pd, swap, code_pu, code_pd)
        if index >= len(votes) or votes[index][0] != codes:
            raise LogicRunError(f'calibrate tries {codes} where the RTL took decision {index} '
                                f'at {votes[index][0] if index < len(votes) else "none"}')
        taken.append(index)
        return _vote(votes[index][1])[0]

    try:
        copy = calibration.calibrate(reached)
    except (LogicRunError, ValueError, calibration.CalibrationError) as error:
        return False, str(error)
    ours = (1, 0, copy.code_pu, copy.code_pd) if copy.done else (0, 1, *RESET_ZCODE)
    same = len(taken) == len(votes) and \
        ours == (result['zcal_done'], result['zcal_fail'], result['zcode_pu'], result['zcode_pd'])
    outcome = f'{copy.code_pu}/{copy.code_pd}' if copy.done else f'fail in the {copy.step} step ({copy.reason})'
    return same, f'{outcome} after {len(taken)} of {len(votes)} decisions'


def check_zcal(path, expect, result, preset='long', replay=True):
    plant = load(path)
    impedance = plant.impedance

    # the one Python copy of the loop, on the samples that each RTL decision took
    replayed = ''
    same = True
    if replay:
        same, detail = replay_calibration(result['votes'], result)
        replayed = f', calibrate on the same samples {"agrees" if same else "differs"}: {detail}'

    if expect == 'fail':
        passed = result['zcal_fail'] == 1 and result['zcal_done'] == 0 \
            and (result['zcode_pu'], result['zcode_pd']) == RESET_ZCODE
        return passed and same, (f'zcal_fail {result["zcal_fail"]}, zcal_done {result["zcal_done"]}, ZCODE kept at '
                                 f'{result["zcode_pu"]}/{result["zcode_pd"]}{replayed}')
    trip_pu = impedance.trip_pullup()
    trip_pd = impedance.trip_pulldown(result['zcode_pu'])
    error_pu = result['zcode_pu'] - trip_pu
    error_pd = result['zcode_pd'] - trip_pd
    main_pu, post_pu = driver_codes(result['zcode_pu'], ALPHA[preset])
    main_pd, post_pd = driver_codes(result['zcode_pd'], ALPHA[preset])
    if impedance.offset_v:
        close = abs(error_pu) <= OFFSET_BUDGET * trip_pu and abs(error_pd) <= OFFSET_BUDGET * trip_pd
        rule = f'within {100 * OFFSET_BUDGET:.1f} % of the trip'
    else:
        close = abs(error_pu) <= 1 and abs(error_pd) <= 1
        rule = 'within one code'
    passed = result['zcal_done'] == 1 and result['zcal_fail'] == 0 and close \
        and (result['main_pu'], result['post_pu'], result['main_pd'], result['post_pd']) \
        == (main_pu, post_pu, main_pd, post_pd)
    detail = (f'zcal_done {result["zcal_done"]}, ZCODE {result["zcode_pu"]}/{result["zcode_pd"]} against '
              f'trip {trip_pu:.2f}/{trip_pd:.2f} ({error_pu:+.2f}/{error_pd:+.2f} codes, {rule}), '
              f'main/post pu {result["main_pu"]}/{result["post_pu"]} pd {result["main_pd"]}/{result["post_pd"]}, '
              f'{result["cycles"]} cycles')
    passed = passed and same
    detail += replayed
    if _is_clean(path, 'impedance'):
        copy = calibration.calibrate(plant.clean_zcal_out)
        agrees = (copy.code_pu, copy.code_pd) == (result['zcode_pu'], result['zcode_pd'])
        passed = passed and agrees
        detail += f', calibrate on the plant {"agrees" if agrees else f"differs: {copy.code_pu}/{copy.code_pd}"}'
    return passed, detail


DEEMPH_CASES = [
    # (name, zcode_pu, zcode_pd, preset, register alpha)
    ('alpha_max_clamp', 80, 50, 'register', 63),
    ('alpha_max_low_n', 11, 10, 'register', 63),
    ('preset_short', 80, 76, 'short', 0),
    ('preset_long', 80, 76, 'long', 0),
]


def check_deemph(case, result):
    name, pu, pd, preset, alpha_register = case
    alpha = ALPHA.get(preset, alpha_register)
    expected = {}
    expected['main_pu'], expected['post_pu'] = driver_codes(pu, alpha)
    expected['main_pd'], expected['post_pd'] = driver_codes(pd, alpha)
    passed = result == expected
    return passed, f'N {pu}/{pd}, alpha {alpha}/64: got {result}, expected {expected}'


def check_registers(result):
    problems = []
    off = result['off']
    if (off['zcode_pu'], off['zcode_pd'], off['dcode_ac'], off['dcode_b'], off['dly_ac'], off['dly_b']) \
            != (70, 90, 5, 9, 5, 9):
        problems.append(f'override in OFF not taken: {off}')
    for mode in ('ZCAL', 'TRAIN', 'HS_PRBS', 'HS_DATA'):
        seen = result[mode]
        if (seen['zcode_pu'], seen['zcode_pd'], seen['dly_ac'], seen['dly_b']) != (70, 90, 5, 9):
            problems.append(f'write in {mode} not refused: {seen}')
    if result['hs_after_preset'] != result['hs_before']:
        problems.append(f'driver codes moved in HS_PRBS: {result["hs_before"]} to {result["hs_after_preset"]}')
    main_pu, post_pu = driver_codes(70, 40)
    main_pd, post_pd = driver_codes(90, 40)
    if result['off_after_preset'] != {'main_pu': main_pu, 'post_pu': post_pu, 'main_pd': main_pd,
                                      'post_pd': post_pd}:
        problems.append(f'driver codes not updated in OFF: {result["off_after_preset"]}')
    left = result['left_training']
    status = result['left_training_status']
    if any(codes != left[0] for codes in left) or left[0]['dly_ac'] == 0 or status['busy'] \
            or status['train_done'] or status['train_fail']:
        problems.append(f'training left halfway: codes {left[0]} to {left[-1]}, status {status}')
    return not problems, '; '.join(problems) or 'overrides in OFF taken, refused in ZCAL, TRAIN, HS_PRBS, HS_DATA, ' \
        f'driver codes held in HS_PRBS and updated in OFF, training left halfway keeps dly_ac {left[0]["dly_ac"]}'


# Mode changes. A trace holds the driver codes on the 40 ck125 edges after a CTRL write, and the codes
# must have reached their final value within DRAIN_CYCLES, which is longer than the de-emphasis pipeline.
DRAIN_CYCLES = 8
# short, long and register alpha written in HS and again in OFF
PRESET_WRITE = (20, 9, 40)


def expected_codes(zcode_pu, zcode_pd, alpha):
    codes = {}
    codes['main_pu'], codes['post_pu'] = driver_codes(zcode_pu, alpha)
    codes['main_pd'], codes['post_pd'] = driver_codes(zcode_pd, alpha)
    return codes


def _short(codes):
    return f'{codes["main_pu"]}/{codes["post_pu"]} {codes["main_pd"]}/{codes["post_pd"]}'


def settled(trace, expected):
    """The first cycle from which a trace holds the expected codes to its end, or None."""
    if not trace:
        raise ValueError('empty trace of driver codes')
    cycle = len(trace)
    while cycle > 0 and trace[cycle - 1] == expected:
        cycle -= 1
    return cycle if cycle < len(trace) else None


def _trace_problems(name, trace, expected, old=None):
    """Codes that do not reach the expected value within DRAIN_CYCLES and hold it, or that move at all
    when old is given."""
    cycle = settled(trace, expected)
    if old is not None and any(codes != old for codes in trace):
        moved = next(codes for codes in trace if codes != old)
        return [f'{name}: codes moved from {_short(old)} to {_short(moved)}']
    if cycle is None:
        return [f'{name}: codes end at {_short(trace[-1])}, expected {_short(expected)}']
    if cycle > DRAIN_CYCLES:
        return [f'{name}: codes reach {_short(expected)} only {cycle} cycles after the write']
    return []


def _fields_problems(name, seen, mode, preset_sel, alpha=None):
    problems = []
    if (seen['mode'], seen['preset_sel']) != (mode, preset_sel):
        problems.append(f'{name}: CTRL reads mode {seen["mode"]} preset_sel {seen["preset_sel"]}, '
                        f'expected {mode} and {preset_sel}')
    if alpha is not None and seen['alpha'] != list(alpha):
        problems.append(f'{name}: PRESET reads {seen["alpha"]}, expected {list(alpha)}')
    return problems


def _telling(expected, before):
    # a case whose final codes equal the stale ones could not fail
    return [] if expected != before else [f'case cannot tell: expected codes {_short(expected)} are the old ones']


def _follow_result(problems, result, mode, mode_name, expected, reached):
    """CTRL as written and the driver codes settling on the expected value, or every problem found."""
    problems += _fields_problems('CTRL', result, mode, 1)
    problems += _trace_problems(mode_name, result['trace'], expected)
    cycle = settled(result['trace'], expected)
    return not problems, '; '.join(problems) or reached.format(cycle=cycle)


def check_zcode_then_hs(job, result):
    expected = expected_codes(job['zcode_pu'], job['zcode_pd'], ALPHA['long'])
    problems = _telling(expected, result['before'])
    if (result['zcode_pu'], result['zcode_pd']) != (job['zcode_pu'], job['zcode_pd']):
        problems.append(f'ZCODE reads {result["zcode_pu"]}/{result["zcode_pd"]}')
    reached = f'ZCODE {job["zcode_pu"]}/{job["zcode_pd"]} reaches {_short(expected)} {{cycle}} cycles after the CTRL write'
    return _follow_result(problems, result, 3, 'HS_PRBS', expected, reached)


def check_preset_with_mode(job, result):
    short = expected_codes(*RESET_ZCODE, ALPHA['short'])
    expected = expected_codes(*RESET_ZCODE, ALPHA['long'])
    problems = _telling(expected, short)
    if not result['train_done'] or result['before'] != short:
        problems.append(f'training at the short preset: train_done {result["train_done"]}, '
                        f'codes {_short(result["before"])}, expected {_short(short)}')
    reached = f'short {_short(short)} to long {_short(expected)} {{cycle}} cycles after one CTRL write'
    return _follow_result(problems, result, 4, 'HS_DATA', expected, reached)


def check_hs_after_zcal(job, result):
    expected = expected_codes(result['zcode_pu'], result['zcode_pd'], ALPHA['long'])
    problems = _telling(expected, result['before'])
    if not result['zcal_done']:
        problems.append('impedance loop did not end in zcal_done')
    reached = f'ZCODE {result["zcode_pu"]}/{result["zcode_pd"]} reaches {_short(expected)} {{cycle}} cycles after the write'
    return _follow_result(problems, result, 3, 'HS_PRBS', expected, reached)


def check_refused_in_hs(job, result):
    units = RESET_ZCODE
    reset_alpha = (ALPHA['short'], ALPHA['long'], 0)
    hs = result['hs']['codes']
    problems = _fields_problems('HS_PRBS', result['hs'], 3, 1, reset_alpha)
    if hs != expected_codes(*units, ALPHA['long']):
        problems.append(f'HS_PRBS entered from reset with codes {_short(hs)}')

    # refused in HS, the codes never move
    for name, mode in (('preset_in_hs', 3), ('ctrl_in_hs', 3), ('data_in_hs', 4), ('leave_hs', 0)):
        problems += _fields_problems(name, result[name], mode, 1, reset_alpha)
        problems += _trace_problems(name, result[name]['trace'], hs, old=hs)

    # taken in OFF, and on the write that enters HS from OFF
    later = (('preset_in_off', 1, PRESET_WRITE[1]), ('ctrl_in_off', 0, PRESET_WRITE[0]),
             ('enter_hs', 2, PRESET_WRITE[2]))
    for name, preset_sel, alpha in later:
        mode = 3 if name == 'enter_hs' else 0
        problems += _fields_problems(name, result[name], mode, preset_sel, PRESET_WRITE)
        problems += _trace_problems(name, result[name]['trace'], expected_codes(*units, alpha))
    finals = [result[name]['trace'][-1] for name, _, _ in later]
    if len({_short(codes) for codes in finals + [hs]}) != 4:
        problems.append('case cannot tell: two steps end at the same codes')
    return not problems, '; '.join(problems) or \
        'PRESET and preset_sel writes refused in HS_PRBS and HS_DATA and on the write that leaves HS, ' \
        f'codes held at {_short(hs)}, then taken in OFF ({_short(finals[0])}, {_short(finals[1])}) and ' \
        f'on the entry to HS_PRBS ({_short(finals[2])})'


MODE_CASES = [
    ('mode_zcode_then_hs', {'job': 'zcode_then_hs', 'zcode_pu': 70, 'zcode_pd': 90}, check_zcode_then_hs),
    ('mode_preset_with_mode', {'job': 'preset_with_mode', 'plant': 'b_late_tt'}, check_preset_with_mode),
    ('mode_hs_after_zcal', {'job': 'hs_after_zcal', 'plant': 'zcal_nominal'}, check_hs_after_zcal),
    ('mode_refused_in_hs', {'job': 'refused_in_hs',
                            'preset': PRESET_WRITE[0] | (PRESET_WRITE[1] << 8) | (PRESET_WRITE[2] << 16)},
     check_refused_in_hs),
]


def mode_cases():
    """The mode change cases as (name, job, check), plant names resolved to files."""
    cases = []
    for name, job, check in MODE_CASES:
        if 'plant' in job:
            job = dict(job, plant=_plant_path(CASES / f'{job["plant"]}.json'))
        cases.append((name, job, check))
    return cases


# PRBS polynomials x^length + x^tap + 1, by CTRL prbs_sel
PRBS_TAPS = {0: (7, 6), 1: (9, 5), 2: (15, 14), 3: (23, 18), 4: (31, 28)}


def prbs(select, n_bits):
    """PRBS bits from an all-ones seed, in the same form as symbols.prbs7."""
    length, tap = PRBS_TAPS[select]
    register = [1] * length
    bits = []
    for _ in range(n_bits):
        feedback = register[length - 1] ^ register[tap - 1]
        register = [feedback] + register[:length - 1]
        bits.append(feedback)
    return np.array(bits, dtype=int)


def expected_rails(toggle_words, prbs_words, select=0):
    # the recording always starts in TRAIN, whose words end in -x, even when none of them is kept
    states = symbols.toggle_states(20 * toggle_words)
    values = symbols.fold_symbols(prbs(select, 60 * prbs_words))
    states += symbols.encode(values, start='-x')
    return symbols.rails(symbols.states_to_levels(states))


def expected_data_rails(toggle_words, words, valid):
    states = symbols.toggle_states(20 * toggle_words)
    values = []
    for word, taken in zip(words, valid):
        values += [value % 5 if value < 5 else value - 5 for value in word] if taken else [4] * 20
    states += symbols.encode(values, start='-x')
    return symbols.rails(symbols.states_to_levels(states))


def check_rails(result, toggle_words, prbs_words, expected=None, select=0):
    kind = f'PRBS{PRBS_TAPS[select][0]}' if expected is None else 'HS_DATA'
    if expected is None:
        expected = expected_rails(toggle_words, prbs_words, select)
    wrong = {name: int(np.sum(np.asarray(result[name]) != expected[name])) for name in symbols.RAIL_NAMES}
    passed = not any(wrong.values()) and all(len(result[name]) == len(expected[name]) for name in wrong)
    return passed, f'{toggle_words} toggle and {prbs_words} {kind} words, wrong rail bits {wrong}'


def run_bench(workdir, out=print):
    workdir = Path(workdir)
    started = _cpu_seconds()
    jobs, checks = [], []

    for name, expect in TRAIN_CASES:
        path = CASES / f'{name}.json'
        jobs.append({'job': 'train', 'plant': _plant_path(path)})
        checks.append((f'train_{name}', lambda result, p=path, e=expect: check_train(p, e, result)))
    name, plant, timing = TIMEOUT_CASE
    path = CASES / f'{plant}.json'
    jobs.append({'job': 'train', 'plant': _plant_path(path), 'timing': timing})
    checks.append((f'train_{name}', lambda result, p=path: check_train(p, 'fail', result, compare_twin=False)))

    for name, expect in ZCAL_CASES:
        path = CASES / f'{name}.json'
        jobs.append({'job': 'calibrate', 'plant': _plant_path(path), 'preset': 'long'})
        checks.append((name, lambda result, p=path, e=expect: check_zcal(p, e, result)))

    # a timed-out loop stops in the middle of a decision, so there is nothing to replay
    name, plant, timing = ZCAL_TIMEOUT_CASE
    path = CASES / f'{plant}.json'
    jobs.append({'job': 'calibrate', 'plant': _plant_path(path), 'preset': 'long', 'timing': timing})
    checks.append((name, lambda result, p=path: check_zcal(p, 'fail', result, replay=False)))

    for case in DEEMPH_CASES:
        name, pu, pd, preset, alpha_register = case
        jobs.append({'job': 'driver_codes', 'zcode_pu': pu, 'zcode_pd': pd, 'preset': preset,
                     'alpha_register': alpha_register})
        checks.append((f'deemph_{name}', lambda result, c=case: check_deemph(c, result)))

    jobs.append({'job': 'registers'})
    checks.append(('registers', check_registers))

    for name, job, check in mode_cases():
        jobs.append(job)
        checks.append((name, lambda result, j=job, c=check: c(j, result)))

    toggle_words, prbs_words = 4, 32
    jobs.append({'job': 'rails', 'toggle_words': toggle_words, 'prbs_words': prbs_words})
    checks.append(('encoder_prbs7', lambda result: check_rails(result, toggle_words, prbs_words)))

    # the longer sequences, each over more words than PRBS7 repeats in
    for select in (1, 2, 3, 4):
        jobs.append({'job': 'rails', 'toggle_words': 1, 'prbs_words': 16, 'prbs_sel': select})
        checks.append((f'encoder_prbs{PRBS_TAPS[select][0]}',
                       lambda result, c=select: check_rails(result, 1, 16, select=c)))

    # link-layer words with every 3-bit value, 5 to 7 folded, and one word with sym_valid low
    generator = np.random.default_rng(7)
    data_words = generator.integers(0, 8, size=(12, 20)).tolist()
    data_valid = [index != 5 for index in range(12)]
    jobs.append({'job': 'data_rails', 'toggle_words': 2, 'words': data_words, 'valid': data_valid})
    data_expected = expected_data_rails(2, data_words, data_valid)
    checks.append(('encoder_hs_data', lambda result: check_rails(result, 2, 12, data_expected)))

    # trainings in groups, after the single cases
    groups = []
    for corner in NOISE_CORNERS:
        path = CASES / f'detector_noise_{corner}.json'
        for offset in NOISE_OFFSETS_PS:
            first = len(jobs)
            seeds = range(1 + NOISE_TRAININGS * len(groups), 1 + NOISE_TRAININGS * (len(groups) + 1))
            jobs += [{'job': 'train', 'plant': _plant_path(path), 'skew': {'b_offset_ps': offset, 'seed': seed}}
                     for seed in seeds]
            groups.append((f'train_noise_{corner}_b{offset:+g}ps', slice(first, len(jobs)),
                           lambda results, p=path, o=offset, s=seeds: check_noise(p, o, s, results)))
    rate_path = CASES / 'b_late_tt.json'
    rate_slices = {}
    for rate in ERROR_RATES:
        first = len(jobs)
        jobs += [{'job': 'train', 'plant': _plant_path(rate_path), 'timing': ERROR_RATE_TIMING,
                  'skew': {'error_rate': rate, 'seed': seed}} for seed in ERROR_RATE_SEEDS]
        rate_slices[rate] = slice(first, len(jobs))

    results = Simulator(workdir / 'cocotb').run(jobs)
    failures = 0
    for (name, check), result in zip(checks, results):
        passed, detail = check(result)
        failures += not passed
        out(f'case {name}: {"pass" if passed else "FAIL"}, {detail}')
    for name, where, check in groups:
        passed, detail = check(results[where])
        failures += not passed
        out(f'case {name}: {"pass" if passed else "FAIL"}, {detail}')

    # false successes at 10 and 20 % sample errors are figures, and the twin must agree on every run
    figures = {}
    differs = broken = 0
    for rate, where in rate_slices.items():
        counts = error_rate_figures(rate_path, rate, results[where])
        differs += counts['twin_differs']
        broken += counts['broken']
        figures[f'false_successes_{round(100 * rate)}pct'] = counts['false']
        out(f'figure error_rate_{round(100 * rate)}pct: {len(results[where])} trainings, '
            f'{counts["done"]} train_done with at most one step left, {counts["false"]} with more '
            f'({counts["wrong_line"]} on the wrong line, largest residual {counts["largest_ps"]:.1f} ps), '
            f'{counts["fail"]} train_fail')
    figures['false_successes'] = sum(figures.values())
    figures['error_rate_trainings'] = sum(len(results[where]) for where in rate_slices.values())
    failures += differs + broken != 0
    out(f'case error_rate_runs: {"pass" if differs + broken == 0 else "FAIL"}, of '
        f'{figures["error_rate_trainings"]} trainings {broken} ended neither done nor cleanly failed, and the '
        f'twin on the RTL\'s samples differs in {differs}')

    reset_figures = reset_test(workdir / 'reset')
    reset_cases = check_reset(reset_figures)
    for name, passed, detail in reset_cases:
        failures += not passed
        out(f'case {name}: {"pass" if passed else "FAIL"}, {detail}')
    cases = len(checks) + len(groups) + 1 + len(reset_cases)
    return {'failures': failures, 'cases': cases, RESET_KEY: reset_figures['unknown_outputs'], **figures,
            'logic_cpu_s': round(_cpu_seconds() - started, 2)}


def main():
    # twin statistics for the documentation, no simulation
    if len(sys.argv) == 3 and sys.argv[1] == '--noise-trials':
        for rate in (0.05, 0.1, 0.2, 0.5):
            counts = noise_statistics(CASES / 'b_late_tt.json', rate, int(sys.argv[2]))
            print(f'error rate {rate}: ' + ', '.join(f'{key} {value}' for key, value in counts.items()))
        for corner in NOISE_CORNERS:
            for offset in NOISE_OFFSETS_PS:
                counts = detector_noise_statistics(CASES / f'detector_noise_{corner}.json', offset, int(sys.argv[2]))
                print(f'detector noise {corner} B {offset:+g} ps: '
                      + ', '.join(f'{key} {value}' for key, value in counts.items()))
        return 0
    if len(sys.argv) > 1:
        print('usage: python3 -m ratetrio.logic [--noise-trials N]', file=sys.stderr)
        return 2

    workdir = os.environ.get('SIGNOFF_DIR') or str(ROOT / 'build' / 'logic')
    begun = time.time()
    try:
        figures = run_bench(workdir)
    except Exception as error:
        print(f'logic: {error}', file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f'{name} = {value}')
    print(f'logic_wall_s = {time.time() - begun:.1f}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
