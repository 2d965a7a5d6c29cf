"""Nets whose gates a detailed route may leave over an antenna ratio, for flow/post_grt.tcl.

Run inside OpenROAD: openroad -python -exit flow/antenna_guard.py ODB LIMIT HOP OUT
"""
import sys
from pathlib import Path

import odb

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ratetrio.flow import exposed_gates  # noqa: E402

# LEF thickness (um) of the sky130 metals; li1 carries the pins
THICKNESS = {'met1': 0.35, 'met2': 0.35, 'met3': 0.8, 'met4': 0.8, 'met5': 1.2}


def net_exposure(net, gcell, limit, hop, thickness, dbu):
    boxes = []
    for guide in net.getGuides():
        box = guide.getBox()
        boxes.append((guide.getLayer().getRoutingLevel(), box.xMin(), box.yMin(), box.xMax(), box.yMax()))
    gates, protectors = [], []
    for term in net.getITerms():
        outline = term.getBBox()
        pin = (outline.xMin(), outline.yMin(), outline.xMax(), outline.yMax())
        name = f'{term.getInst().getName()}/{term.getMTerm().getName()}'
        if term.getInst().getMaster().getType() == 'CORE_ANTENNACELL' or term.isOutputSignal():
            protectors.append(pin)
        elif term.isInputSignal():
            model = term.getMTerm().getDefaultAntennaModel()
            area = sum(value for value, _ in model.getGateArea()) if model else 0
            if area > 0:
                gates.append((name, pin, area))
    if not gates or not boxes:
        return []
    return exposed_gates(boxes, gates, protectors, gcell, thickness, limit, hop, dbu)


def main():
    if len(sys.argv) != 5:
        print('usage: openroad -python -exit flow/antenna_guard.py ODB LIMIT HOP OUT', file=sys.stderr)
        return 2
    if not Path(sys.argv[1]).is_file():
        print(f'antenna guard: no database {sys.argv[1]}', file=sys.stderr)
        return 1
    database = odb.read_db(odb.dbDatabase.create(), sys.argv[1])
    block = database.getChip().getBlock()
    grid = block.getGCellGrid()
    gcell = grid.getGridX()[1] - grid.getGridX()[0]
    limit = float(sys.argv[2])
    hop = int(sys.argv[3])
    tech = database.getTech()
    thickness = {tech.findLayer(name).getRoutingLevel(): value for name, value in THICKNESS.items()}

    # one diode a group, beside its first gate
    lines = []
    for net in block.getNets():
        if net.getSigType() in ('POWER', 'GROUND'):
            continue
        seen = set()
        exposed = net_exposure(net, gcell, limit, hop, thickness, block.getDbUnitsPerMicron())
        for level, ratio, names in exposed:
            if names[0] in seen:
                continue
            seen.add(names[0])
            inst, pin = names[0].split('/')
            lines.append(f'{net.getName()} {inst} {pin} {level} {ratio:.0f}')
    Path(sys.argv[4]).write_text(''.join(f'{line}\n' for line in lines))
    print(f'antenna guard: {len(lines)} gates exposed above ratio {limit:g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
