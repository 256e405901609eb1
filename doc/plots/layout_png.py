import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'sky130A/libs.tech/klayout/tech/sky130A.lyp')


def render(gds, png, width=640):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, min(height, 2 * width))


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py CELL.gds CELL.png", file=sys.stderr)
        return 2
    if not os.path.exists(argv[1]):
        print(f"layout_png: {argv[1]} is missing; run make layout first", file=sys.stderr)
        return 1
    render(argv[1], argv[2])
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
