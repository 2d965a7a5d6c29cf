"""The far end's receivers and phase detector, run on far-end pads that a transistor deck recorded."""

import pathlib

import numpy as np

from ratetrio import measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAR_END = ROOT / 'benches/far_end.spice'
WIRES = ('a', 'b', 'c')
POINTS_A_LINE = 8


class DetectorError(Exception):
    pass


def pad_source(wire, time, volts):
    """PWL source of one far-end pad, a few points a line."""
    points = [f'{at:.9e} {value:.7g}' for at, value in zip(time, volts)]
    lines = [f'Vpad_{wire} {wire} 0 PWL(']
    for first in range(0, len(points), POINTS_A_LINE):
        lines.append('+ ' + ' '.join(points[first:first + POINTS_A_LINE]))
    lines.append('+ )')
    return '\n'.join(lines)


def check_waveforms(time, far):
    time = np.asarray(time, dtype=float)
    far = [np.asarray(volts, dtype=float) for volts in far]
    if time.ndim != 1 or len(time) < 2 or not (np.diff(time) > 0).all():
        raise DetectorError('far-end time axis is missing or not increasing')
    if len(far) != len(WIRES):
        raise DetectorError(f'{len(far)} far-end waveforms, expected {len(WIRES)}')
    if any(volts.shape != time.shape for volts in far):
        raise DetectorError(f'far-end waveforms of {[len(volts) for volts in far]} points against '
                            f'{len(time)} times')
    if not all(np.isfinite(volts).all() for volts in far):
        raise DetectorError('far-end waveforms hold NaN or infinity')
    return time, far


def detector_deck(time, far, vdd, data_path):
    time, far = check_waveforms(time, far)
    sources = '\n'.join(pad_source(wire, time, volts) for wire, volts in zip(WIRES, far))
    return f"""* far-end receivers and phase detector on recorded far-end pads
.include {FAR_END}

Vvp vp 0 {vdd:g}
{sources}

Xdetect a b c rx_ab rx_bc rx_ca cal_res vp far_end_detector

.control
set num_threads=1
set wr_singlescale
save v(cal_res)
tran 1p {time[-1]:.9e} 0 {spice.STEP_LIMIT:g}
linearize v(cal_res)
wrdata {data_path} v(cal_res)
.endc
.end
"""


def cal_res(workdir, time, far, vdd):
    """CAL_RES on the given time axis, and the detector run's CPU seconds."""
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / 'detector.sp'
    data_path = workdir / 'detector.dat'
    if data_path.exists():
        data_path.unlink()
    deck.write_text(detector_deck(time, far, vdd, data_path))
    run = spice.run(deck, workdir / 'detector.log', label='detector')
    data = measure.load_wrdata(data_path, ['v(cal_res)'])
    if data['time'][-1] < time[-1] * (1 - 1e-6):
        raise DetectorError(f'{data_path}: detector run stops at {data["time"][-1]:.4g} s, short of {time[-1]:.4g} s')
    return np.interp(time, data['time'], data['v(cal_res)']), run.cpu_s
