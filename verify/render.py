# Render a GDS cell to PNG with the kit's layer colours off: a fixed, readable palette.
# klayout -b -r verify/render.py -rd gds=F.gds -rd png=F.png [-rd scale=200]
import pya
import sys


def die(msg):
    """KLayout ends a script that raises SystemExit silently with status 0: say it and exit 1."""
    sys.stderr.write(msg + "\n")
    sys.exit(1)


gds = globals().get("gds")
png = globals().get("png")
scale = float(globals().get("scale", "200"))
if not gds or not png:
    die("render.py: need -rd gds=... -rd png=...")

# (layer, datatype): (name, fill, frame, dither)
STYLE = [
    ((64, 20), "nwell", 0xccccff, 0x6666cc, 1),
    ((65, 20), "diff", 0x33aa33, 0x116611, 0),
    ((65, 44), "tap", 0x88dd88, 0x116611, 0),
    ((93, 44), "nsdm", 0xffffff, 0xaa8800, 2),
    ((94, 20), "psdm", 0xffffff, 0xaa0088, 2),
    ((66, 20), "poly", 0xdd3333, 0x991111, 0),
    ((66, 44), "licon", 0x222222, 0x000000, 0),
    ((67, 20), "li1", 0xbb66ff, 0x7722bb, 0),
    ((67, 44), "mcon", 0x000000, 0x000000, 0),
    ((68, 20), "met1", 0x4488ff, 0x2244aa, 0),
    ((69, 20), "met2", 0xff9933, 0xaa5500, 3),
    ((70, 20), "met3", 0x33bbbb, 0x117777, 4),
    ((64, 18), "dnwell", 0xffffff, 0x888888, 1),
    ((235, 4), "boundary", 0xffffff, 0x000000, 0),
]
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for (l, d), name, fill, frame, dither in STYLE:
    lp = pya.LayerPropertiesNode()
    lp.source = "%d/%d@1" % (l, d)
    lp.name = name
    lp.fill_color = fill
    lp.frame_color = frame
    lp.dither_pattern = dither
    lp.transparent = True
    view.insert_layer(view.end_layers(), lp)
view.max_hier()
view.zoom_fit()
box = view.box()
w = int(box.width() * scale)
h = int(box.height() * scale)
view.save_image(png, max(w, 100), max(h, 100))
