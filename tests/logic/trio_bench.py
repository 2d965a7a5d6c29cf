"""cocotb jobs on trio_tx_ctrl: training and impedance loops around plants, registers and rails."""
import json
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from ratetrio.plant import load
from ratetrio.symbols import RAIL_NAMES

ADDR = {'CTRL': 0x00, 'STATUS': 0x04, 'ZCODE': 0x08, 'DCODE': 0x0c, 'PRESET': 0x10, 'TIMING': 0x14}
MODES = {'OFF': 0, 'ZCAL': 1, 'TRAIN': 2, 'HS_PRBS': 3, 'HS_DATA': 4}
PRESETS = {'short': 0, 'long': 1, 'register': 2}
START = 1 << 12
LOOP_CYCLES = 200_000
TAKE = 2
DRIVER = ('main_pu', 'post_pu', 'main_pd', 'post_pd')
TRACE_CYCLES = 40
TIMING_DEFAULT = 64 | (5 << 8)
QUEUE_BITS = 512


def ctrl(mode, preset='long', prbs=0, start=False):
    return MODES[mode] | (prbs << 4) | (PRESETS[preset] << 8) | (START if start else 0)


def status_fields(value):
    names = ('zcal_done', 'zcal_fail', 'train_done', 'train_fail', 'train_dir', 'busy')
    return {name: (value >> bit) & 1 for bit, name in enumerate(names)}


class Bench:
    def __init__(self, dut):
        self.dut = dut

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ck125)

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.sym_in.value = 0
        dut.sym_valid.value = 0
        dut.cal_res.value = 0
        dut.cal_res_queue.value = 0
        dut.cal_res_next.value = 0
        dut.zcal_out.value = 0
        await self.cycles(4)
        dut.rst_n.value = 1
        await self.cycles(4)

    async def write(self, name, value):
        dut = self.dut
        dut.reg_addr.value = ADDR[name]
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        await RisingEdge(dut.ck125)
        dut.reg_we.value = 0

    async def read(self, name):
        self.dut.reg_addr.value = ADDR[name]
        await RisingEdge(self.dut.ck125)
        await RisingEdge(self.dut.ck125)
        return int(self.dut.reg_rdata.value)

    def ports(self, *names):
        return {name: int(getattr(self.dut, name).value) for name in names}

    async def codes(self):
        zcode = await self.read('ZCODE')
        dcode = await self.read('DCODE')
        return {'zcode_pu': zcode & 0x7f, 'zcode_pd': (zcode >> 8) & 0x7f,
                'dcode_ac': dcode & 0x3f, 'dcode_b': (dcode >> 8) & 0x3f}

    async def loop(self, busy, answer, watch=None):
        """Answer the plant every ck125 cycle until the loop has started and ended."""
        started = False
        for cycle in range(LOOP_CYCLES):
            await RisingEdge(self.dut.ck125)
            answer()
            running = int(busy.value)
            if running:
                started = True
            elif started:
                return cycle
            if watch:
                await ReadOnly()
                watch()
        raise RuntimeError(f'loop still running after {LOOP_CYCLES} cycles')

    # jobs
    async def train(self, job):
        dut = self.dut
        plant = load(job['plant'], job.get('skew'))
        timing = job.get('timing', TIMING_DEFAULT)
        # the wait and the samples of a decision, with room for the synchroniser and the steps between
        fill = (timing & 0xff) + ((timing >> 8) & 0xf) + 16
        if fill > QUEUE_BITS:
            raise ValueError(f'TIMING {timing:#x} needs {fill} queued CAL_RES bits, more than {QUEUE_BITS}')
        await self.reset()
        if 'timing' in job:
            await self.write('TIMING', timing)
        await self.write('CTRL', ctrl('TRAIN', start=True))
        begun = get_sim_time('ns')

        # Every decision starts with go at its codes, and the plant answers them once for the decision.
        # The codes change in the same process and cycle as go, so they are read as go rises.
        training = dut.dut.u_train
        votes = []
        while True:
            await RisingEdge(dut.train_wake)
            stalled = int(training.busy.value) and not int(training.go.value)
            if stalled or get_sim_time('ns') - begun > 8 * LOOP_CYCLES:
                raise RuntimeError(f'training stalled or still running after {LOOP_CYCLES} cycles')
            if votes:
                count = int(dut.taken_count.value)
                taken = int(dut.taken.value)
                votes[-1][1] = [(taken >> (count - 1 - index)) & 1 for index in range(count)]
            if not int(training.busy.value):
                break
            codes = [int(dut.dly_ac.value), int(dut.dly_b.value)]
            votes.append([codes, []])
            dut.cal_res_queue.value = sum(plant.cal_res(*codes) << bit for bit in range(fill))
            dut.cal_res_next.value = 0
        cycles = round((get_sim_time('ns') - begun) / 8)

        # a decision that the time-out cut short, seen once the edge that ended training has settled
        await RisingEdge(dut.ck125)
        if votes and not int(dut.taken_decided.value):
            votes.pop()

        status = status_fields(await self.read('STATUS'))
        result = {key: status[key] for key in ('train_done', 'train_fail', 'train_dir', 'busy')}
        result['votes'] = votes
        result.update(self.ports('dly_ac', 'dly_b'))
        result.update(await self.codes())
        result['cycles'] = cycles
        return result

    async def calibrate(self, job):
        dut = self.dut
        plant = load(job['plant'])
        preset = job.get('preset', 'long')
        await self.reset()
        if 'timing' in job:
            await self.write('TIMING', job['timing'])
        if 'alpha_register' in job:
            await self.write('PRESET', 6 | (13 << 8) | (job['alpha_register'] << 16))
        await self.write('CTRL', ctrl('ZCAL', preset=preset, start=True))

        # Trial codes and samples of each decision, for the replay through calibration.calibrate. On
        # the rising edge the signals still hold their values from before it, so a sample read in TAKE
        # is the one that this edge counts.
        decide = dut.dut.u_zcal.u_decide
        votes = []

        def answer():
            codes = [int(getattr(dut, name).value) for name in ('zcal_sel_pd', 'zcal_swap', 'zcal_pu', 'zcal_pd')]
            if int(decide.state.value) == TAKE:
                if int(decide.taken.value) == 0:
                    votes.append([codes, []])
                votes[-1][1].append(int(decide.sample.value))
            dut.zcal_out.value = plant.zcal_out(*codes)

        cycles = await self.loop(dut.dut.u_zcal.busy, answer)
        await self.cycles(8)
        status = status_fields(await self.read('STATUS'))
        result = {key: status[key] for key in ('zcal_done', 'zcal_fail', 'busy')}
        result.update(self.ports(*DRIVER))
        result.update(await self.codes())
        result['votes'] = votes
        result['cycles'] = cycles
        return result

    async def driver_codes(self, job):
        """Driver codes for a ZCODE override and a preset, all in OFF."""
        await self.reset()
        await self.write('ZCODE', job['zcode_pu'] | (job['zcode_pd'] << 8))
        await self.write('PRESET', job.get('alpha_short', 6) | (job.get('alpha_long', 13) << 8)
                         | (job.get('alpha_register', 0) << 16))
        await self.write('CTRL', ctrl('OFF', preset=job['preset']))
        await self.cycles(8)
        return self.ports(*DRIVER)

    async def registers(self, job):
        """Overrides in OFF, refused writes elsewhere, codes held in the high-speed modes."""
        await self.reset()
        seen = {}
        await self.write('ZCODE', 70 | (90 << 8))
        await self.write('DCODE', 5 | (9 << 8))
        await self.cycles(8)
        seen['off'] = {**await self.codes(), **self.ports('dly_ac', 'dly_b', 'main_pu', 'main_pd')}

        for mode in ('ZCAL', 'TRAIN', 'HS_PRBS', 'HS_DATA'):
            await self.write('CTRL', ctrl(mode))
            await self.write('ZCODE', 60 | (61 << 8))
            await self.write('DCODE', 1 | (2 << 8))
            await self.cycles(2)
            seen[mode] = {**await self.codes(), **self.ports('dly_ac', 'dly_b')}

        # a new preset is refused in HS and must wait for OFF
        await self.write('CTRL', ctrl('HS_PRBS'))
        await self.cycles(2)
        before = self.ports(*DRIVER)
        await self.write('PRESET', 6 | (13 << 8) | (40 << 16))
        await self.write('CTRL', ctrl('HS_PRBS', preset='register'))
        await self.cycles(8)
        seen['hs_before'] = before
        seen['hs_after_preset'] = self.ports(*DRIVER)
        # both writes were refused in HS, so they are made again in OFF
        await self.write('CTRL', ctrl('OFF'))
        await self.write('PRESET', 6 | (13 << 8) | (40 << 16))
        await self.write('CTRL', ctrl('OFF', preset='register'))
        await self.cycles(8)
        seen['off_after_preset'] = self.ports(*DRIVER)

        # training left for HS_PRBS halfway: the codes must stay put
        self.dut.cal_res.value = 0
        await self.write('CTRL', ctrl('TRAIN', start=True))
        await self.cycles(128 + 10 * 73)
        await self.write('CTRL', ctrl('HS_PRBS'))
        codes = []
        for _ in range(300):
            await RisingEdge(self.dut.ck125)
            codes.append(self.ports('dly_ac', 'dly_b'))
        seen['left_training'] = codes
        seen['left_training_status'] = status_fields(await self.read('STATUS'))
        return seen

    # mode changes: the driver codes on every ck125 edge after a CTRL write
    async def trace(self, count=TRACE_CYCLES):
        seen = []
        for _ in range(count):
            await RisingEdge(self.dut.ck125)
            seen.append(self.ports(*DRIVER))
        return seen

    async def fields(self):
        value = await self.read('CTRL')
        preset = await self.read('PRESET')
        return {'mode': value & 7, 'preset_sel': (value >> 8) & 3,
                'alpha': [preset & 0x3f, (preset >> 8) & 0x3f, (preset >> 16) & 0x3f]}

    async def zcode_then_hs(self, job):
        """ZCODE in OFF, then CTRL = HS_PRBS on the very next bus cycle."""
        await self.reset()
        await self.cycles(8)
        before = self.ports(*DRIVER)
        await self.write('ZCODE', job['zcode_pu'] | (job['zcode_pd'] << 8))
        await self.write('CTRL', ctrl('HS_PRBS'))
        trace = await self.trace()
        return {'before': before, 'trace': trace, **await self.codes(), **await self.fields()}

    async def preset_with_mode(self, job):
        """Training at the short preset, then one CTRL write with HS_DATA and the long preset."""
        dut = self.dut
        plant = load(job['plant'])
        await self.reset()
        await self.write('CTRL', ctrl('TRAIN', preset='short', start=True))

        def answer():
            dut.cal_res.value = plant.cal_res(int(dut.dly_ac.value), int(dut.dly_b.value))

        await self.loop(dut.dut.u_train.busy, answer)
        await self.cycles(8)
        before = self.ports(*DRIVER)
        status = status_fields(await self.read('STATUS'))
        await self.write('CTRL', ctrl('HS_DATA', preset='long'))
        trace = await self.trace()
        return {'before': before, 'trace': trace, 'train_done': status['train_done'],
                **await self.codes(), **await self.fields()}

    async def hs_after_zcal(self, job):
        """Impedance loop, then CTRL = HS_PRBS on the cycle after zcal_done rises."""
        dut = self.dut
        plant = load(job['plant'])
        await self.reset()
        await self.cycles(8)
        before = self.ports(*DRIVER)
        await self.write('CTRL', ctrl('ZCAL', start=True))
        for _ in range(LOOP_CYCLES):
            await RisingEdge(dut.ck125)
            dut.zcal_out.value = plant.zcal_out(int(dut.zcal_sel_pd.value), int(dut.zcal_swap.value),
                                                int(dut.zcal_pu.value), int(dut.zcal_pd.value))
            await ReadOnly()
            if int(dut.dut.u_zcal.done.value) or int(dut.dut.u_zcal.fail.value):
                break
        else:
            raise RuntimeError(f'impedance loop still running after {LOOP_CYCLES} cycles')
        await FallingEdge(dut.ck125)
        await self.write('CTRL', ctrl('HS_PRBS'))
        trace = await self.trace()
        status = status_fields(await self.read('STATUS'))
        return {'before': before, 'trace': trace, 'zcal_done': status['zcal_done'],
                **await self.codes(), **await self.fields()}

    async def refused_in_hs(self, job):
        """PRESET and preset_sel written in HS, then the same writes in OFF."""
        seen = {}
        await self.reset()
        await self.write('CTRL', ctrl('HS_PRBS', preset='long'))
        await self.cycles(16)
        seen['hs'] = {'codes': self.ports(*DRIVER), **await self.fields()}

        steps = (('preset_in_hs', 'PRESET', job['preset']),
                 ('ctrl_in_hs', 'CTRL', ctrl('HS_PRBS', preset='short')),
                 ('data_in_hs', 'CTRL', ctrl('HS_DATA', preset='register')),
                 ('leave_hs', 'CTRL', ctrl('OFF', preset='short')),
                 ('preset_in_off', 'PRESET', job['preset']),
                 ('ctrl_in_off', 'CTRL', ctrl('OFF', preset='short')),
                 ('enter_hs', 'CTRL', ctrl('HS_PRBS', preset='register')))
        for name, register, value in steps:
            await self.write(register, value)
            trace = await self.trace()
            seen[name] = {'trace': trace, **await self.fields()}
        return seen

    async def rails(self, job):
        """TRAIN words, then HS_PRBS words (PRBS7 unless asked), as launched on ck250."""
        return await self._switch_and_record('HS_PRBS', job['toggle_words'], job['prbs_words'], None,
                                             job.get('prbs_sel', 0))

    async def data_rails(self, job):
        """TRAIN words, then HS_DATA words from sym_in, with sym_valid low where asked."""
        return await self._switch_and_record('HS_DATA', job['toggle_words'], len(job['words']),
                                             list(zip(job['words'], job['valid'])))

    async def _switch_and_record(self, mode, toggle_words, words_after, data, prbs_sel=0):
        dut = self.dut
        await self.reset()
        await self.write('CTRL', ctrl('TRAIN'))
        await self.cycles(4)

        records = []
        recorder = cocotb.start_soon(self._record(records, 2 * (toggle_words + words_after + 16)))
        await self.cycles(toggle_words + 8)
        dut.reg_addr.value = ADDR['CTRL']
        dut.reg_wdata.value = ctrl(mode, prbs=prbs_sel)
        dut.reg_we.value = 1
        await RisingEdge(dut.ck125)
        switch_ns = get_sim_time('ns')
        dut.reg_we.value = 0

        # each word is taken on the ck125 edge after it is driven, as the first PRBS word is
        for symbols, valid in data or []:
            dut.sym_in.value = sum((value & 7) << (3 * index) for index, value in enumerate(symbols))
            dut.sym_valid.value = int(valid)
            await RisingEdge(dut.ck125)
        dut.sym_valid.value = 0
        await recorder
        await RisingEdge(dut.ck125)

        # The first word leaves on the ck250 edge 4.5 ck125 cycles after the CTRL write lands, one
        # cycle each for the input register, the fold, the prefix and the rails, and half for the 2:1
        # stage.
        first_ns = switch_ns + 36
        words = {name: [] for name in RAIL_NAMES}
        for time_ns, values in records:
            half = round((time_ns - first_ns) / 4)
            if -2 * toggle_words <= half < 2 * words_after:
                for name in RAIL_NAMES:
                    words[name].append(values[name])
        if any(len(value) != 2 * (toggle_words + words_after) for value in words.values()):
            raise RuntimeError('recorded rail words do not cover the requested span')
        return {name: [(word >> bit) & 1 for word in value for bit in range(10)]
                for name, value in words.items()}

    async def _record(self, records, count):
        dut = self.dut
        for _ in range(count):
            await RisingEdge(dut.ck250)
            await ReadOnly()
            records.append((get_sim_time('ns'),
                            {name: int(getattr(dut, f'rail_{name}').value) for name in RAIL_NAMES}))


@cocotb.test()
async def run_jobs(dut):
    with open(os.environ['TRIO_JOBS']) as handle:
        jobs = json.load(handle)
    bench = Bench(dut)
    results = []
    for job in jobs:
        action = getattr(bench, job['job'])
        results.append(await action(job))
    with open(os.environ['TRIO_RESULTS'], 'w') as handle:
        json.dump(results, handle)
