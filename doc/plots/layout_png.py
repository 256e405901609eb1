import os
import sys
import tempfile

import klayout.lay as lay
import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt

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


def caption(image, png, text):
    picture = plt.imread(image)
    height, width = picture.shape[:2]
    figure = plt.figure(figsize=(width / 100, height / 100 + 0.3), dpi=100)
    axis = figure.add_axes([0, 0, 1, height / (height + 30)])
    axis.imshow(picture)
    axis.axis('off')
    figure.text(0.5, 1 - 15 / (height + 30), text, ha='center', va='center', fontsize=8)
    figure.savefig(png)
    plt.close(figure)


def main(argv):
    if len(argv) != 4:
        print("usage: layout_png.py CELL.gds CELL.png CAPTION", file=sys.stderr)
        return 2
    if not os.path.exists(argv[1]):
        print(f"layout_png: {argv[1]} is missing; run make layout first", file=sys.stderr)
        return 1
    with tempfile.TemporaryDirectory() as folder:
        image = os.path.join(folder, 'layout.png')
        render(argv[1], image)
        caption(image, argv[2], argv[3])
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
