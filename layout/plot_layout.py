import math
import os
import sys

import pya


def fail(message):
    sys.stderr.write("plot_layout: %s\n" % message)
    sys.exit(1)


# arguments
gds_path = globals().get("gds", "")
png_path = globals().get("png", "")
if not gds_path or not png_path:
    fail("usage: klayout -zz -n sg13g2 -rd gds=IN.gds -rd png=OUT.png -r plot_layout.py")
if not os.path.isfile(gds_path):
    fail("no GDS at %s" % gds_path)
if os.path.getsize(gds_path) == 0:
    fail("%s is empty" % gds_path)

# layer properties
# the kit's technology is only registered when KLAYOUT_PATH points at its klayout folder
if not pya.Technology.has_technology("sg13g2"):
    fail("technology sg13g2 not found (set KLAYOUT_PATH to the kit's klayout folder)")
lyp_path = pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file()
if not os.path.isfile(lyp_path):
    fail("no layer properties at %s" % lyp_path)

# top cell
view = pya.LayoutView()
try:
    view.load_layout(gds_path, False)
except RuntimeError as error:
    fail("cannot read %s: %s" % (gds_path, error))

layout = view.active_cellview().layout()
tops = layout.top_cells()
if not tops:
    fail("%s holds no cells" % gds_path)
if len(tops) != 1:
    fail("%s has %d top cells, expected one: %s"
         % (gds_path, len(tops), " ".join(cell.name for cell in tops)))
top = tops[0]
box = top.dbbox()
if box.empty() or box.width() == 0 or box.height() == 0:
    fail("top cell %s of %s draws nothing" % (top.name, gds_path))
view.active_cellview().cell = top

# view setup
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-lazy-rendering", "false")
view.set_config("text-color", "#ffffff")
view.set_config("default-font-size", "3")
view.set_config("inst-visible", "false")
view.set_config("bitmap-oversampling", "1")
view.load_layer_props(lyp_path)
view.add_missing_layers()
view.max_hier()

# labels live on TEXT 63/0 and on the .text, .pin and .label layers
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    is_text = (properties.source_layer == 63 and properties.source_datatype == 0) \
        or properties.name.endswith((".text", ".pin", ".label"))
    if is_text and not properties.visible:
        properties.visible = True
        view.set_layer_properties(layer, properties)
    layer.next()

# image size, about a megapixel
margin = 0.03 * max(box.width(), box.height())
target = box.enlarged(margin, margin)
aspect = max(target.width(), target.height()) / min(target.width(), target.height())
long_side = int(min(1400, max(1000, round(1000 * math.sqrt(aspect)))))
short_side = max(1, int(round(long_side / aspect)))
if target.width() >= target.height():
    width, height = long_side, short_side
else:
    width, height = short_side, long_side

# render
# fill patterns are tried first, then outlines alone if the image is over the size limit.
# the old image is removed before each try, so a save that writes nothing is caught.
size_limit = 200000
for outlines in (False, True):
    view.set_config("no-stipple", "true" if outlines else "false")
    if os.path.exists(png_path):
        os.remove(png_path)
    try:
        view.save_image_with_options(png_path, width, height, 0, 1, 0, target, False)
    except RuntimeError as error:
        fail("cannot write %s: %s" % (png_path, error))

    if not os.path.isfile(png_path) or os.path.getsize(png_path) == 0:
        fail("no image written to %s" % png_path)
    with open(png_path, "rb") as image:
        if image.read(8) != b"\x89PNG\r\n\x1a\n":
            fail("%s is not a PNG" % png_path)
    size = os.path.getsize(png_path)
    if size < size_limit:
        break
    if outlines:
        os.remove(png_path)
        fail("%s is %d bytes even in outline, over the %d byte limit" % (png_path, size, size_limit))
    print("plot_layout: %s is %d bytes with fill patterns, drawing outlines only" % (png_path, size))

print("plot_layout: %s (%s) -> %s, %dx%d, %d bytes"
      % (gds_path, top.name, png_path, width, height, size))
