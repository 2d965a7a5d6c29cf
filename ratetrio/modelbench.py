"""Model bench: block runs at the corner, the model, training with B late and early, and the flex eye."""

import argparse
import json
import os
import pathlib
import resource
import sys

import numpy as np

from ratetrio import calibration, delay, logic, measure, model, netlist, pulses, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNEL = ROOT / 'build/channel/trio_channel.spice'
MODEL_NICENESS = 19
B_LATE_PS = 100.0
B_EARLY_PS = -100.0
# the largest B offset of the sweep, in 2 ps steps from B_LATE_PS
SWEEP_LAST_PS = 112.0
SWEEP_STEP_PS = 2.0
MID_OFFSETS_PCT = (6.0, -6.0)


def train(models, workdir):
    """The logic's training sequence in Icarus, once for each skew model."""
    paths = []
    for index, skew in enumerate(models):
        path = workdir / f'plant_{index}.json'
        path.write_text(json.dumps({'skew': skew.to_spec()}, indent=1) + '\n')
        paths.append(str(path))
    return logic.train(paths, str(workdir / 'logic'))


def rext_ohm():
    """The off-chip resistor at the run's corner."""
    text = os.environ.get('SIGNOFF_REXT_SCALE', '1')
    try:
        scale = float(text)
    except ValueError:
        raise model.ModelError(f'SIGNOFF_REXT_SCALE={text!r} is not a number') from None
    return calibration.REXT_OHM * scale


def calibrated_codes(header, netlist, workdir, vdd, preset='long'):
    """Driver codes from the logic's impedance loop closed on the replica model of this corner."""
    replica = calibration.measure(header, netlist, workdir / 'replica', vdd, rext_ohm(),
                                  os.environ.get('SIGNOFF_CORNER'))
    plant = workdir / 'replica_plant.json'
    plant.write_text(json.dumps({'impedance': replica.to_spec()}, indent=1) + '\n')
    result = logic.calibrate(plant, workdir / 'logic_zcal', preset)
    if not result['zcal_done'] or result['zcal_fail']:
        raise model.ModelError(f'impedance calibration on the replica model failed: {result}')
    codes = pulses.DriverCodes(result['main_pu'], result['main_pd'], result['post_pu'], result['post_pd'])
    return codes, result


def trained(skew, result):
    if not result['train_done'] or result['train_fail']:
        raise model.ModelError(f'training failed with B {skew.model.b_offset_ps:+g} ps: {result}')
    return result['dly_ac'], result['dly_b']


def write_plot(path, eyes, title):
    """Inner opening at the target error rate against sampling phase, each pair of each channel."""
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for (label, eye), style in zip(eyes.items(), ('-', '--')):
        for pair, colour in zip(model.PAIRS, ('tab:blue', 'tab:orange', 'tab:green')):
            openings = eye['pair_openings'][pair]
            phase = (np.arange(len(openings)) + 0.5) / len(openings)
            axes.plot(phase, 1e3 * openings, style, color=colour, lw=1.2, label=f'{pair.upper()}, {label}')
    axes.axhline(0, color='grey', lw=0.8)
    axes.set_xlim(0, 1)
    axes.set_xlabel('Sampling phase (UI)')
    axes.set_ylabel('Inner opening (mV)')
    axes.set_title(title, fontsize=9)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    spice.corner_arguments(parser)
    parser.add_argument('--no-flex', action='store_true', help='leave out the 12 dB flex runs')
    parser.add_argument('--plot', type=pathlib.Path, help='PNG of the statistical eye (default: in the run folder)')
    args = parser.parse_args(argv)
    spice.require(parser, args)
    return args


def show(name, value):
    print(f'{name} = {value:.6g}' if isinstance(value, float) else f'{name} = {value}')


def show_skew(name, skew, code):
    """Residual skew at the worse edge, and the rising and falling skews it is taken from."""
    edges = skew.toggle_skews_ps(*code)
    show(f'{name}_ps', skew.residual_ps(*code))
    show(f'{name}_rise_ps', edges['rising'])
    show(f'{name}_fall_ps', edges['falling'])


def main(argv=None):
    args = parse_args(argv)

    workdir = pathlib.Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if not CHANNEL.is_file():
        raise pulses.BlockRunError(f'{CHANNEL} not found (build the channel with make channel)')

    # block runs at the corner
    codes, zcal = calibrated_codes(args.header, args.netlist, workdir, args.vdd)
    show('zcode_pu', zcal['zcode_pu'])
    show('zcode_pd', zcal['zcode_pd'])
    runs, spice_cpu = pulses.run(args.header, args.netlist, workdir / 'blocks', args.vdd, codes, CHANNEL)
    npz = workdir / 'model_blocks.npz'
    pulses.save(runs, npz)

    # the rest yields the cores to the transistor lanes, a sign-off's longest runs
    os.nice(MODEL_NICENESS)
    for name, value in zip(('main_pu', 'main_pd', 'post_pu', 'post_pd'), runs.codes.as_list()):
        show(f'{name}_code', value)
    for wire, (high, mid, low) in zip('abc', runs.levels):
        show(f'level_{wire}_high_v', high)
        show(f'level_{wire}_mid_v', mid)
        show(f'level_{wire}_low_v', low)
        show(f'mid_error_{wire}_pct', 100 * (mid - (high + low) / 2) / (high - low))
    show('far_peak_mv', 1e3 * float(np.mean([runs.response[k, k].max() for k in range(3)])))
    code_delays = (runs.delay_rise + runs.delay_fall) / 2
    show('delay_range_ps', float(code_delays[-1] - code_delays[0]))
    show('delay_step_ps', float(np.diff(code_delays).max()))

    # training with B late and early
    offsets = [B_LATE_PS, B_EARLY_PS] + list(np.arange(B_LATE_PS + SWEEP_STEP_PS, SWEEP_LAST_PS + 1e-9,
                                                       SWEEP_STEP_PS))
    skews = [model.SkewModel(model.Model(runs, offset), npz) for offset in offsets]

    # C's mid level 6 % of swing high and low, B late
    skews += [model.SkewModel(model.Model(runs, B_LATE_PS, offset), npz) for offset in MID_OFFSETS_PCT]
    results = train(skews, workdir)
    codes = [trained(skew, result) for skew, result in zip(skews, results)]
    residuals = [skew.residual_ps(*code) for skew, code in zip(skews, codes)]
    for offset, skew, code in zip(MID_OFFSETS_PCT, skews[-2:], codes[-2:]):
        label = 'high' if offset > 0 else 'low'
        show_skew(f'skew_mid_{label}', skew, code)
        show(f'dly_ac_mid_{label}', code[0])
    skews, codes, residuals = skews[:-2], codes[:-2], residuals[:-2]

    show_skew('skew_b_late', skews[0], codes[0])
    show('dly_ac_b_late', codes[0][0])
    show('dly_b_b_late', codes[0][1])
    show_skew('skew_b_early', skews[1], codes[1])
    show('dly_ac_b_early', codes[1][0])
    show('dly_b_b_early', codes[1][1])
    sweep = [0] + list(range(2, len(skews)))
    worst = sweep[int(np.argmax([residuals[index] for index in sweep]))]
    show_skew('skew_sweep_worst', skews[worst], codes[worst])
    show('skew_sweep_worst_offset_ps', float(offsets[worst]))

    # statistical eye at the trained codes, B late
    show('rj_rms_ps', model.RJ_RMS * 1e12)
    show('noise_rms_mv', model.NOISE_RMS * 1e3)
    show('ber_target', model.TARGET_BER)
    eye = skews[0].model.statistical_eye(*codes[0])
    show('stat_eye_height_mv', eye['height'] * 1e3)
    show('stat_eye_width_ui', eye['width'])

    # 12 dB flex, B late, trained on its own model
    if not args.no_flex:
        flex_runs, flex_cpu = pulses.run(args.header, args.netlist, workdir / 'blocks_flex12', args.vdd, runs.codes,
                                         CHANNEL, subckt='trio_channel_flex12',
                                         delays=delay.Delays(list(runs.delay_rise), list(runs.delay_fall)))
        spice_cpu += flex_cpu
        flex_npz = workdir / 'model_blocks_flex12.npz'
        pulses.save(flex_runs, flex_npz)
        flex = model.SkewModel(model.Model(flex_runs, B_LATE_PS), flex_npz)
        flex_codes = trained(flex, train([flex], workdir)[0])
        flex_eye = flex.model.statistical_eye(*flex_codes)
        show('flex12_dly_ac', flex_codes[0])
        show('flex12_dly_b', flex_codes[1])
        show_skew('flex12_skew', flex, flex_codes)
        show('flex12_eye_mv', flex_eye['height'] * 1e3)
        show('flex12_eye_width_ui', flex_eye['width'])

    eyes = {'8 dB': eye}
    if not args.no_flex:
        eyes['12 dB flex'] = flex_eye
    corner = os.environ.get('SIGNOFF_CORNER') or 'design run'
    write_plot(args.plot or workdir / 'stat_eye.png', eyes,
               f'Model statistical eye at {model.TARGET_BER:g}, B {B_LATE_PS:g} ps late, trained codes, '
               f'{corner}\nRJ {model.RJ_RMS * 1e12:g} ps rms, noise {model.NOISE_RMS * 1e3:g} mV rms')

    show('spice_cpu_s', spice_cpu)
    show('model_cpu_s', resource.getrusage(resource.RUSAGE_SELF).ru_utime)
    text = pathlib.Path(args.netlist).read_text() + (ROOT / 'spice/wire_drv.spice').read_text()
    show('pulse_run_instances', 3 * netlist.count_instances(text, 'wire_drv'))
    show('sweep_instances', delay.sweep_instances(text))
    show('peak_mb', spice.children_usage()[1])
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except (pulses.BlockRunError, model.ModelError, measure.MeasureError, delay.DelaySweepError,
            calibration.CalibrationError, logic.LogicRunError, ValueError) as error:
        print(f'model: {error}', file=sys.stderr)
        sys.exit(1)
