"""Picture of the routed block from the flow's final GDS, for doc/plots/flow_trio_tx_ctrl.png.

Run with the Python that has the klayout module: $PYTHON_EXE flow/plot.py RUN_FOLDER [PNG]
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
FLOW_HOME = Path(os.environ.get('FLOW_HOME', '/opt/orfs/flow'))
# sky130 GDS layer, colour
METALS = [('met1', '68/20', '#4a90d9'), ('met2', '69/20', '#d94a4a'), ('met3', '70/20', '#3fae49'),
          ('met4', '71/20', '#e0a030'), ('met5', '72/20', '#8a4ad9')]
RESULT = Path('results') / 'sky130hd' / 'trio_tx_ctrl' / 'base' / '6_final.gds'
SIZE = 720


def main():
    if len(sys.argv) not in (2, 3):
        print('usage: $PYTHON_EXE flow/plot.py RUN_FOLDER [PNG]', file=sys.stderr)
        return 2
    gds = Path(sys.argv[1]) / RESULT
    out = Path(sys.argv[2]) if len(sys.argv) == 3 else ROOT / 'doc' / 'plots' / 'flow_trio_tx_ctrl.png'
    if not gds.is_file():
        print(f'plot: no {gds}', file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    view.load_layout(str(gds))
    view.clear_layers()
    for name, source, colour in METALS:
        layer = lay.LayerPropertiesNode()
        layer.name = name
        layer.source = f'{source}@1'
        layer.fill_color = layer.frame_color = int(colour[1:], 16)
        layer.dither_pattern = 1
        layer.transparent = True
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(out), SIZE, SIZE, 0, 0, 0, db.DBox(), False)
    print(f'wrote {out}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
