#!/usr/bin/env python3
"""Layout of delay_mux: one row in signal order, pfets over a channel of metal1 tracks over nfets, MIM units on
the nfets."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# Every stub sits on a 0.46 um column grid: source, drain and gate of a finger each have a column of their own, so
# every terminal leaves for the channel on metal2 without meeting another one.
GRID = 0.46
FINGER_MAX = 4.6
TRACK_PITCH = 0.46
TRACK_WIDTH = 0.14
UPPER_PITCH = 0.7
RAIL_WIDTH = 1.2
# the two local clocks are complements: an empty track either side keeps them apart
SPACED = {'ckdl', 'ckdb'}
STATIC = re.compile(r'(c[0-5]b?|t[1-7]b?(_[pn])?)$').match

# MIM unit and plates
UNIT = 1.0
UNIT_SPACE = 0.84
PLATE_SURROUND = 0.14
# a top-plate landing must keep 1.34 um of metal3 spacing from every capm
LANDING_SPACE = 1.4

VDD, VSS = 'vdd', 'vss'


# devices of the block
class Mos:
    def __init__(self, name, kind, w, d, g, s, m=1, l=0.15):
        self.name, self.kind, self.w, self.l, self.m = name, kind, w, l, m
        self.d, self.g, self.s = d, g, s


def inv(out, a, wp, wn, nkind='n'):
    return [Mos(f'{out}_p', 'p', wp, out, a, VDD), Mos(f'{out}_n', nkind, wn, out, a, VSS)]


def nand_sym(out, a, b, wp, wn):
    # two pull-down stacks in opposite order, so either input sees the same load and delay
    return [Mos(f'{out}_pa', 'p', wp, out, a, VDD), Mos(f'{out}_pb', 'p', wp, out, b, VDD),
            Mos(f'{out}_na1', 'n', wn, out, a, f'{out}_na'), Mos(f'{out}_na2', 'n', wn, f'{out}_na', b, VSS),
            Mos(f'{out}_nb2', 'n', wn, f'{out}_nb', a, VSS), Mos(f'{out}_nb1', 'n', wn, out, b, f'{out}_nb')]


def nand(out, a, b, wp, wn):
    return [Mos(f'{out}_pa', 'p', wp, out, a, VDD), Mos(f'{out}_pb', 'p', wp, out, b, VDD),
            Mos(f'{out}_n1', 'n', wn, out, a, f'{out}_n'), Mos(f'{out}_n2', 'n', wn, f'{out}_n', b, VSS)]


def nor(out, a, b, wp, wn):
    return [Mos(f'{out}_p1', 'p', wp, f'{out}_p', a, VDD), Mos(f'{out}_p2', 'p', wp, out, b, f'{out}_p'),
            Mos(f'{out}_na', 'n', wn, out, a, VSS), Mos(f'{out}_nb', 'n', wn, out, b, VSS)]


def latch(out, d, inverted, open_low, open_high, keep, wpass_p, wpass_n, wp, wn):
    # transmission gate, inverter and clocked keeper
    return [Mos(f'{out}_tp', 'p', wpass_p, out, open_low, d), Mos(f'{out}_tn', 'n', wpass_n, d, open_high, out),
            *inv(inverted, out, wp, wn),
            Mos(f'{keep}kp1', 'p', 0.42, f'{keep}kp', inverted, VDD),
            Mos(f'{keep}kp2', 'p', 0.42, out, open_high, f'{keep}kp'),
            Mos(f'{keep}kn1', 'n', 0.42, out, open_low, f'{keep}kn'),
            Mos(f'{keep}kn2', 'n', 0.42, f'{keep}kn', inverted, VSS)]


def mux_pair(out, a, b, wp, wn):
    # a passes while ckd is high, b while it is low
    return [Mos(f'{out}_ap', 'p', wp, out, 'ckdb', a), Mos(f'{out}_an', 'l', wn, a, 'ckdl', out),
            Mos(f'{out}_bp', 'p', wp, out, 'ckdl', b), Mos(f'{out}_bn', 'l', wn, b, 'ckdb', out)]


def mos_cap(gate):
    return [Mos(f'{gate}_cap', 'n', 4.0, VSS, gate, VSS, l=2.0)]


def switch(node, gate, m, w=0.42, l=0.15):
    return [Mos(f'{node}_sw', 'n', w, node, gate, VSS, m=m, l=l)]


class Mim:
    def __init__(self, top, bottom, units):
        self.top, self.bottom, self.units = top, bottom, units


def rail(p):
    """One rail's latches, muxes and output buffers; the up rail is p = 'u', the down rail p = 'd'."""
    even, odd = ('up_e', 'up_o') if p == 'u' else ('dn_e', 'dn_o')
    main, post = ('up_main', 'up_post') if p == 'u' else ('dn_main', 'dn_post')
    # each latch node carries 17 to 21 fF of wire here, so the input inverters and the pass gates into
    # E_lo and O_lo are twice their first sizes, and the node settles before the latch closes at ss
    return [
        [*inv(f'{p}e1', even, 4.0, 1.7), *inv(f'{p}e2', f'{p}e1', 6.0, 2.4)],
        inv(f'{p}o1', odd, 4.0, 1.7),
        latch(f'{p}xe', f'{p}e1', f'{p}ye', 'ckdl', 'ckdb', f'{p}ke', 1.68, 1.2, 1.2, 0.5),
        latch(f'{p}xo', f'{p}o1', f'{p}yo', 'ckdl', 'ckdb', f'{p}ko', 1.68, 1.2, 1.2, 0.5),
        latch(f'{p}xh', f'{p}yo', f'{p}yh', 'ckdb', 'ckdl', f'{p}kh', 0.84, 0.6, 2.0, 0.84),
        [*inv(f'{p}zh', f'{p}yh', 2.4, 1.0), *inv(f'{p}yom', f'{p}xo', 6.0, 2.4), *inv(f'{p}yem', f'{p}xe', 2.4, 1.0)],
        mux_pair(f'{p}mm', f'{p}yom', f'{p}e2', 3.75, 2.5),
        mux_pair(f'{p}pm', f'{p}yem', f'{p}zh', 1.5, 1.0),
        # output buffers sized on the extraction: each output's edges within about 10 ps of each other, post
        # within about 20 ps of main
        [*inv(f'{p}mb', f'{p}mm', 3.0, 1.2, 'l'), *inv(main, f'{p}mb', 5.4, 1.5, 'l')],
        [*inv(f'{p}pb', f'{p}pm', 2.5, 1.2, 'l'), *inv(post, f'{p}pb', 4.2, 1.0, 'l')],
    ]


def groups():
    """Groups of devices in their order along the row, with the MIM units that each group carries."""
    out = []
    # coarse decode
    low, middle, high = 'c3', 'c4', 'c5'
    decode = {
        1: nor('t2b', high, middle, 2.0, 0.5) + inv('t2', 't2b', 1.0, 0.5)
        + nor('t1b', 't2', low, 2.0, 0.5) + inv('t1', 't1b', 1.0, 0.5),
        2: [],
        3: [Mos('t3b_p1', 'p', 2.0, 't3b_p', high, VDD), Mos('t3b_p2', 'p', 2.0, 't3b', middle, 't3b_p'),
            Mos('t3b_p3', 'p', 2.0, 't3b', low, 't3b_p'), Mos('t3b_na', 'n', 0.5, 't3b', high, VSS),
            Mos('t3b_nb1', 'n', 1.0, 't3b', middle, 't3b_n'), Mos('t3b_nb2', 'n', 1.0, 't3b_n', low, VSS)]
        + inv('t3', 't3b', 1.0, 0.5),
        4: inv('c5b', high, 1.0, 0.5),
        5: [Mos('t5b_pa', 'p', 1.0, 't5b', high, VDD), Mos('t5b_p1', 'p', 2.0, 't5b_p', middle, VDD),
            Mos('t5b_p2', 'p', 2.0, 't5b', low, 't5b_p'), Mos('t5b_n1', 'n', 1.0, 't5b', high, 't5b_n'),
            Mos('t5b_n2', 'n', 1.0, 't5b_n', middle, VSS), Mos('t5b_n3', 'n', 1.0, 't5b_n', low, VSS)]
        + inv('t5', 't5b', 1.0, 0.5),
        6: nand('t6b', high, middle, 1.0, 1.0) + inv('t6', 't6b', 1.0, 0.5),
        7: nand('t7b', 't6', low, 1.0, 1.0) + inv('t7', 't7b', 1.0, 0.5),
    }

    # The select lines hold still, so the decode and the select lines' capacitors sit ahead of the line and
    # the lines run over the pfets on metal3, which keeps each segment short.
    select = {i: (f't{i}', f't{i}b') for i in (1, 2, 3, 5, 6, 7)}
    select[4] = (high, 'c5b')
    for i in range(1, 8):
        t, tb = select[i]
        out.append((decode[i] + mos_cap(t) + mos_cap(tb), []))

    # input gate, first stage and the fine units on both of its nodes
    out.append((nand_sym('pf', 'ck_in', VDD, 8.65, 2.75), []))
    for bit, units in enumerate((1, 2, 4)):
        out.append((switch(f'uf{bit}', f'c{bit}', units), [Mim('pf', f'uf{bit}', units)]))
    out.append((nand_sym('d0', VDD, 'pf', 8.95, 2.75), []))
    for bit, units in enumerate((1, 2, 4)):
        out.append((switch(f'uf{bit + 3}', f'c{bit}', units), [Mim('d0', f'uf{bit + 3}', units)]))

    # seven coarse segments, each a choice between two paths of equal gate count
    for i in range(1, 8):
        t, tb = select[i]
        node_in, node_out = f'd{i - 1}', ('h2' if i == 7 else f'd{i}')
        # the last segment's selected units sit on its input, where they balance the edges of the clock driver
        loaded = node_in if i == 7 else node_out
        selected = (switch(f'ud{i}', t, 4), [Mim(loaded, f'ud{i}', 4)])
        if loaded == node_in:
            out.append(selected)
        out.append((nand_sym(f'pa{i}', node_in, t, 4.55, 1.45), []))
        out.append((switch(f'ua{i}', VDD, 4), [Mim(f'pa{i}', f'ua{i}', 4)]))
        out.append((nand_sym(f'pb{i}', node_in, tb, 4.55, 1.45), []))
        out.append((switch(f'ub{i}', VSS, 4, 1.26), [Mim(f'pb{i}', f'ub{i}', 4)]))
        out.append((nand_sym(node_out, f'pa{i}', f'pb{i}', 4.57, 1.45), []))
        if loaded == node_out:
            out.append(selected)

    # ckd driver and the two local clocks of the latches and muxes
    out.append((inv('ob', 'h2', 4.0, 1.5) + inv('ckd', 'ob', 14.0, 6.5), []))
    # the local clocks run along both rails, about 40 fF of wire each: drivers this size keep them within
    # about 20 ps of ckd, so the latches close before data launched on ckd reaches them
    out.append((inv('ka', 'h2', 4.0, 1.6) + inv('ckdl', 'ka', 12.0, 5.8), []))
    # ckdb's pfet sets when E leaves after a falling ckd against O after a rising one (about 14 ps a um)
    out.append((inv('ckdb', 'h2', 6.6, 2.4), []))
    out.append(([Mos('ckdb_kp', 'p', 4.0, 'ckdb', 'ckdl', VDD), Mos('ckdb_kn', 'n', 1.3, 'ckdb', 'ckdl', VSS),
                 Mos('ckdl_kp', 'p', 4.0, 'ckdl', 'ckdb', VDD), Mos('ckdl_kn', 'n', 1.6, 'ckdl', 'ckdb', VSS)], []))

    # both rails stage by stage, so that ckdl and ckdb reach each stage of the two rails alike
    for up, down in zip(rail('u'), rail('d')):
        out.append((up, []))
        out.append((down, []))
    return out


def fingers(device):
    """Finger count and finger width, on the 5 nm grid, for a device of total width w and multiplier m."""
    split = max(1, math.ceil(device.w / FINGER_MAX - 1e-9))
    width = round(device.w / split / 0.005) * 0.005
    if abs(width * split - device.w) > 0.01 * device.w:
        raise ValueError(f'{device.name}: {split} fingers of {width} um miss {device.w} um')
    return split * device.m, width


class Layout:
    """Painting in Magic's units, with the row edges and the channel's tracks known before anything is drawn."""

    def __init__(self):
        self.tcl = []

    def paint(self, layer, x1, y1, x2, y2):
        self.tcl.append(f'box {min(x1, x2):.3f}um {min(y1, y2):.3f}um {max(x1, x2):.3f}um {max(y1, y2):.3f}um')
        self.tcl.append(f'paint {layer}')

    def via1(self, x, y):
        self.paint('metal1', x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.paint('metal2', x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.paint('via1', x - 0.13, y - 0.13, x + 0.13, y + 0.13)

    def via2(self, x, y):
        self.paint('metal2', x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.paint('metal3', x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.paint('via2', x - 0.14, y - 0.14, x + 0.14, y + 0.14)

    def via3(self, x, y):
        self.paint('metal3', x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.paint('metal4', x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.paint('via3', x - 0.16, y - 0.16, x + 0.16, y + 0.16)


class Placed:
    """A device at its first column, in the pfet row above the channel or the nfet row below it."""

    def __init__(self, device, x0, flip=False):
        self.device, self.x0, self.flip = device, x0, flip
        self.nf, self.w = fingers(device)
        self.half = 1 if device.l < 0.5 else math.ceil((device.l / 2 + 0.14) / GRID)
        self.columns = [x0 + k * 2 * self.half * GRID for k in range(self.nf + 1)]
        self.gates = [x + self.half * GRID for x in self.columns[:-1]]
        self.upper = device.kind == 'p'

    def terminals(self):
        """(net, x, kind) of every source or drain column and every gate."""
        nets = [self.device.s if k % 2 == 0 else self.device.d for k in range(self.nf + 1)]
        if self.flip:
            nets.reverse()
        out = [(net, x, 'sd') for net, x in zip(nets, self.columns)]
        return out + [(self.device.g, x, 'gate') for x in self.gates]

    def ends(self):
        nets = [t[0] for t in self.terminals() if t[2] == 'sd']
        return nets[0], nets[-1]

    def draw(self, layout, edge, rail):
        """Paint the device with its diffusion edge at y = edge, facing the channel; rail is its supply's y."""
        device, w = self.device, self.w
        # u counts from the edge towards the channel
        sign = 1 if not self.upper else -1

        def paint(layer, x1, u1, x2, u2):
            layout.paint(layer, x1, edge + sign * u1, x2, edge + sign * u2)

        diff, contact, gate = {'n': ('ndiff', 'ndc', 'nfet'), 'p': ('pdiff', 'pdc', 'pfet'),
                               'l': ('ndiff', 'ndc', 'nfetlvt')}[device.kind]
        supply = VDD if self.upper else VSS
        paint(diff, self.columns[0] - 0.145, -w, self.columns[-1] + 0.145, 0)
        pins = []
        for net, x in ((t[0], t[1]) for t in self.terminals() if t[2] == 'sd'):
            paint(contact, x - 0.085, -w + 0.04, x + 0.085, -0.04)
            paint('locali', x - 0.085, -w - 0.04, x + 0.085, 0.04)
            paint('viali', x - 0.085, -w, x + 0.085, 0)
            paint('metal1', x - 0.115, -w - 0.06, x + 0.115, 0.06)
            if net == supply:
                layout.paint('metal1', x - 0.115, edge - sign * w, x + 0.115, rail)
            else:
                pins.append((net, x, edge + sign * -0.1))
        flare = max(device.l / 2, 0.135)
        for x in self.gates:
            paint(gate, x - device.l / 2, -w, x + device.l / 2, 0)
            paint('poly', x - device.l / 2, -w - 0.13, x + device.l / 2, -w)
            paint('poly', x - device.l / 2, 0, x + device.l / 2, 0.155)
            paint('poly', x - flare, 0.155, x + flare, 0.485)
            paint('pc', x - 0.085, 0.235, x + 0.085, 0.405)
            paint('locali', x - 0.085, 0.155, x + 0.085, 0.485)
            paint('viali', x - 0.085, 0.235, x + 0.085, 0.405)
            paint('metal1', x - 0.115, 0.175, x + 0.115, 0.465)
            pins.append((device.g, x, edge + sign * 0.32))
        return pins


def chain(devices, x):
    """Devices side by side from column x, each sharing its first column with the one before where it can."""
    items = []
    for index, device in enumerate(devices):
        last = items[-1] if items else None
        if last is not None and abuts(last, device):
            item = Placed(device, last.columns[-1])
            if item.ends()[0] != last.ends()[1]:
                item = Placed(device, last.columns[-1], flip=True)
        else:
            item = Placed(device, x if last is None else last.columns[-1] + 2 * GRID)
            # the first of a run turns so that its far end meets the next device
            after = devices[index + 1] if index + 1 < len(devices) else None
            if after is not None and shares(device, after) and item.ends()[1] not in (after.s, after.d):
                item = Placed(device, item.x0, flip=True)
        items.append(item)
    return items


def stubs(items, local):
    """Column and net of every terminal that leaves for the channel."""
    return {round(x / GRID): net for item in items for net, x, kind in item.terminals()
            if not (kind == 'sd' and net in (VDD, VSS)) and net not in local}


def local_nets(items, groups_of):
    """Nets of this group alone that sit in one column, such as the node inside a stack."""
    columns = {}
    for item in items:
        for net, x, _ in item.terminals():
            columns.setdefault(net, set()).add(round(x / GRID))
    return {net for net, found in columns.items() if len(found) == 1 and len(groups_of[net]) == 1}


def place(order):
    """Groups in signal order with a free column between, and the MIM units over their switches.

    A group's nfets sit below its pfets from the same column on, as in a gate, where each column then carries one
    net or a supply on one side; otherwise the nfets follow the pfets. Within a row a device shares its first
    column with the one before it where the two are of one type and width and that column's net is on both, as
    the stacks and parallel pairs of a gate are.
    """
    groups_of = {}
    for index, (devices, units) in enumerate(order):
        for device in devices:
            for net in (device.d, device.g, device.s):
                groups_of.setdefault(net, set()).add(index)
        for unit in units:
            groups_of.setdefault(unit.top, set()).add(index)
    x = 0.0
    placed, mims = [], []
    for devices, units in order:
        ordered = chained(devices)
        upper = chain([d for d in ordered if d.kind == 'p'], x)
        lower = chain([d for d in ordered if d.kind != 'p'], x)
        local = local_nets(upper + lower, groups_of)
        above = stubs(upper, local)
        if any(above.get(column, net) != net for column, net in stubs(lower, local).items()):
            lower = chain([d for d in ordered if d.kind != 'p'], upper[-1].columns[-1] + 2 * GRID)
        placed += upper + lower
        x = max(item.columns[-1] for item in upper + lower) + 2 * GRID
        for unit in units:
            group = MimGroup(unit, placed[-1])
            mims.append(group)
            # the next group's units must clear this landing too
            x = math.ceil((group.landing + 0.2 + LANDING_SPACE + 0.145) / GRID - 1e-9) * GRID
    return placed, mims, x - GRID


class MimGroup:
    """Units over the nfet switch that they hang from, the plate dropped straight onto the switch's drains."""

    def __init__(self, unit, switch):
        self.unit = unit
        self.drains = [x for net, x, kind in switch.terminals() if kind == 'sd' and net == unit.bottom]
        self.cols = 1 if unit.units <= 2 else 2
        self.rows = unit.units // self.cols
        self.x0 = switch.columns[0] - 0.145
        self.width = self.cols * UNIT + (self.cols - 1) * UNIT_SPACE
        self.height = self.rows * UNIT + (self.rows - 1) * UNIT_SPACE
        self.right = max(self.x0 + self.width + PLATE_SURROUND, switch.columns[-1] + 0.2)
        self.landing = math.ceil((self.x0 + self.width + LANDING_SPACE + 0.2) / GRID - 1e-9) * GRID
        self.landing = max(self.landing, switch.columns[-1] + 2 * GRID)

    def draw(self, layout, edge, y_track):
        unit = self.unit
        # units below the switch's drain vias, plate from the vias down around the units
        top = edge - 0.45
        y0 = top - self.height
        layout.paint('metal3', self.x0 - PLATE_SURROUND, y0 - PLATE_SURROUND, self.right, edge + 0.065)
        for x in self.drains:
            layout.via1(x, edge - 0.1)
            layout.via2(x, edge - 0.1)
        for r in range(self.rows):
            for c in range(self.cols):
                ux, uy = self.x0 + c * (UNIT + UNIT_SPACE), y0 + r * (UNIT + UNIT_SPACE)
                layout.paint('mimcap', ux, uy, ux + UNIT, uy + UNIT)
                layout.paint('mimcc', ux + 0.08, uy + 0.08, ux + UNIT - 0.08, uy + UNIT - 0.08)
        # top plates joined on metal4 and taken to a landing clear of every capm, then up to the top net
        xt = self.landing
        layout.paint('metal4', self.x0, y0, self.x0 + self.width, y0 + self.height)
        layout.paint('metal4', self.x0, y0, xt + 0.2, y0 + 0.5)
        layout.paint('metal3', xt - 0.2, y0 + 0.1, xt + 0.2, y0 + 1.15)
        layout.via3(xt, y0 + 0.3)
        layout.via2(xt, y0 + 0.9)
        layout.paint('metal2', xt - 0.07, y0 + 0.9, xt + 0.07, y_track[unit.top])
        layout.via1(xt, y_track[unit.top])


def chained(devices):
    """The group's pfets, then its nfets, each row in the order given where every device shares a net with the one
    before it, and otherwise each taken next where it can share a column with the one before."""
    out = []
    for kinds in (('p',), ('n', 'l')):
        left = [d for d in devices if d.kind in kinds]
        if all(shares(a, b) for a, b in zip(left, left[1:])):
            out += left
            continue
        row = []
        while left:
            pick = 0
            if row:
                before = Placed(row[-1], 0.0)
                pick = next((k for k, d in enumerate(left) if abuts(before, d)), 0)
            row.append(left.pop(pick))
        out += row
    return out


def shares(a, b):
    return a.kind == b.kind and fingers(a)[1] == fingers(b)[1] and a.l == b.l and {a.s, a.d} & {b.s, b.d}


def abuts(before, device):
    item = Placed(device, 0.0)
    return (before.device.kind == device.kind and before.w == item.w and before.device.l == device.l
            and before.ends()[1] in item.ends())


def assign_tracks(spans, spaced):
    """Tracks from the bottom up, each filled by left edge; a net in spaced keeps the tracks either side of it
    empty along its length."""
    taken = {}
    track_of = {}

    def free(index, left, right):
        return index < 0 or all(right + 0.3 < a or left > b + 0.3 for a, b in taken.get(index, []))

    index = 0
    waiting = sorted(spans, key=lambda n: (spans[n][0], n))
    while waiting:
        for net in list(waiting):
            left, right = spans[net]
            around = (-1, 0, 1) if net in spaced else (0,)
            if all(free(index + k, left, right) for k in around):
                for k in around:
                    taken.setdefault(index + k, []).append((left, right))
                track_of[net] = index
                waiting.remove(net)
        index += 1
    return track_of, max(taken) + 1 if taken else 0


def build(layout, order, ports):
    placed, mims, width = place(order)
    plates = {group.unit.bottom for group in mims}

    # a net whose terminals all sit in one column of one row, inside a stack, needs no track
    seen = {}
    for item in placed:
        for net, x, _ in item.terminals():
            seen.setdefault(net, set()).add((round(x / GRID), item.upper))
    for group in mims:
        seen.setdefault(group.unit.top, set()).add((round(group.landing / GRID), None))
    local = {net for net, found in seen.items() if len(found) == 1}

    # Moving nets take metal1 tracks in the channel. Select lines and code bits hold still while the line
    # runs, so they take metal3 tracks over the pfets, off the channel, and a gate tied to a supply goes
    # straight to its rail on metal2.
    spans = {}

    def add(net, x):
        left, right = spans.get(net, (x, x))
        spans[net] = (min(left, x), max(right, x))

    for item in placed:
        for net, x, kind in item.terminals():
            if net in plates or net in local or net in (VDD, VSS):
                continue
            add(net, x)
    for group in mims:
        add(group.unit.top, group.landing)
    spans = {net: (left - 0.6, right + 0.2) for net, (left, right) in spans.items()}
    still = {net for net in spans if STATIC(net)}
    track_of, tracks = assign_tracks({n: s for n, s in spans.items() if n not in still}, SPACED)
    upper, upper_tracks = assign_tracks({n: s for n, s in spans.items() if n in still}, set())
    y_track = {net: index * TRACK_PITCH for net, index in track_of.items()}

    # The line needs a few tracks and the latches and muxes after it many, so the pfets of the line sit lower,
    # over a channel only as high as the line's own nets need.
    split = min(item.x0 for item in placed if item.device.name.startswith('ob_'))
    line_tracks = 1 + max(index for net, index in track_of.items() if spans[net][0] < split)
    edges = {True: (line_tracks - 1) * TRACK_PITCH + 0.9, False: (tracks - 1) * TRACK_PITCH + 0.9}

    def edge_of(item):
        return edges[item.x0 < split]

    # rows, metal3 tracks and rails
    edge_n = -0.9
    y_track.update({net: edges[True] + 0.5 + index * UPPER_PITCH for net, index in upper.items()})
    deepest_n = max(item.w for item in placed if not item.upper)
    y_vss = edge_n - deepest_n - 0.13 - 0.6 - RAIL_WIDTH / 2
    y_vdd = max([edge_of(item) + item.w + 0.13 + 0.6 for item in placed if item.upper]
                + [edges[True] + 0.5 + upper_tracks * UPPER_PITCH]) + RAIL_WIDTH / 2

    # devices and their stubs
    for item in placed:
        edge, rail = (edge_of(item), y_vdd) if item.upper else (edge_n, y_vss)
        for net, x, y in item.draw(layout, edge, rail):
            if net in local:
                continue
            layout.via1(x, y)
            if net in plates:
                continue
            target = {VDD: y_vdd, VSS: y_vss}.get(net, y_track.get(net))
            # a short stub is drawn as wide as its via pads, which would leave a notch between them
            half = 0.14 if abs(target - y) < 0.8 else 0.07
            layout.paint('metal2', x - half, y, x + half, target)
            if net in still:
                layout.via2(x, target)
            else:
                layout.via1(x, target)

    # MIM units over the nfet row
    for group in mims:
        group.draw(layout, edge_n, y_track)

    # tracks, each labelled with its net
    for net, (left, right) in spans.items():
        y = y_track[net]
        layer, half = ('metal3', 0.15) if net in still else ('metal1', TRACK_WIDTH / 2)
        layout.paint(layer, left + 0.1, y - half, right - 0.07, y + half)
        layout.tcl.append(f'box {left + 0.1:.3f}um {y - 0.07:.3f}um {left + 0.3:.3f}um {y + 0.07:.3f}um')
        layout.tcl.append(f'label {net} FreeSans 0.1um 0 0 0 c {layer}')
        if net in ports:
            layout.tcl.append('port make')

    # supply rails with the well taps under them
    x1, x2 = -0.6, width + 0.6
    for y, net, tap, contact in ((y_vdd, VDD, 'nsd', 'nsc'), (y_vss, VSS, 'psd', 'psc')):
        layout.paint(tap, x1 + 0.1, y - 0.25, x2 - 0.1, y + 0.25)
        layout.paint(contact, x1 + 0.22, y - 0.085, x2 - 0.22, y + 0.085)
        layout.paint('locali', x1 + 0.14, y - 0.085, x2 - 0.14, y + 0.085)
        layout.paint('viali', x1 + 0.22, y - 0.085, x2 - 0.22, y + 0.085)
        layout.paint('metal1', x1, y - RAIL_WIDTH / 2, x2, y + RAIL_WIDTH / 2)
        layout.tcl.append(f'box {x1 + 0.1:.3f}um {y - 0.1:.3f}um {x1 + 0.3:.3f}um {y + 0.1:.3f}um')
        layout.tcl.append(f'label {net} FreeSans 0.1um 0 0 0 c metal1')
        layout.tcl.append('port make')
    layout.paint('nwell', x1 - 0.2, edges[True] - 0.6, split - GRID, y_vdd + 0.5)
    layout.paint('nwell', split - GRID, edges[False] - 0.6, x2 + 0.2, y_vdd + 0.5)
    return dict(devices=len(placed), groups=len(mims), tracks=tracks + upper_tracks, width=x2 - x1,
                height=y_vdd - y_vss + RAIL_WIDTH)


def clear_dates(path):
    """Zero the dates of the library and its structures, so that the same script writes the same GDS."""
    data = bytearray(path.read_bytes())
    at = 0
    while at + 4 <= len(data):
        length = int.from_bytes(data[at:at + 2], 'big')
        if length < 4:
            raise ValueError(f'{path}: garbled GDS record at byte {at}')
        # BGNLIB and BGNSTR carry two dates of six 2-byte fields each
        if data[at + 2] in (0x01, 0x05):
            data[at + 4:at + length] = bytes(length - 4)
        at += length
    path.write_bytes(bytes(data))


PORTS = ['ck_in', 'c0', 'c1', 'c2', 'c3', 'c4', 'c5', 'up_e', 'up_o', 'dn_e', 'dn_o',
         'up_main', 'up_post', 'dn_main', 'dn_post', 'ckd', 'vdd', 'vss']


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--out', default='build/layout', help='folder for the .mag and .gds')
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for stale in out.glob('delay_mux.*'):
        stale.unlink()

    layout = Layout()
    order = groups()
    size = build(layout, order, PORTS)

    rc = Path(os.environ.get('PDK_ROOT', '')) / 'sky130A/libs.tech/magic/sky130A.magicrc'
    if not rc.is_file():
        sys.exit(f'no Magic startup file at {rc}: set PDK_ROOT')
    script = ['drc off', 'snap internal', 'load delay_mux -silent', *layout.tcl, 'select top cell',
              'save delay_mux', 'gds write delay_mux.gds']
    script.append('quit -noprompt')
    (out / 'delay_mux.tcl').write_text('\n'.join(line for line in script if line) + '\n')
    print(f'delay_mux: {size["devices"]} devices, {size["groups"]} MIM groups, {size["tracks"]} tracks, '
          f'{size["width"]:.1f} x {size["height"]:.1f} um')
    run = subprocess.run(['magic', '-dnull', '-noconsole', '-rcfile', str(rc), 'delay_mux.tcl'],
                         cwd=out, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (out / 'magic.log').write_text(log)
    if run.returncode != 0 or not (out / 'delay_mux.gds').is_file():
        sys.exit(f'Magic failed, see {out / "magic.log"}')
    clear_dates(out / 'delay_mux.gds')


if __name__ == '__main__':
    main()
