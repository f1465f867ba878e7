"""KLayout script: a PNG view of a GDS (for the datasheet). Run: klayout -zz -rd gds=X -rd png=Y -rd box=x1,y1,x2,y2 -r this."""
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (gds, png set by -rd)
view.max_hier()
colors = {(64, 20): 0xccffcc, (65, 20): 0x33aa33, (66, 20): 0xcc3333, (67, 20): 0xaa66ff, (68, 20): 0x3366ff,
          (69, 20): 0xff66cc, (70, 20): 0x33cccc, (71, 20): 0xcccc33, (89, 44): 0x996633, (68, 44): 0x000000,
          (69, 44): 0x444444}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    info = view.cellview(lp.cellview()).layout().get_info(lp.layer_index())
    key = (info.layer, info.datatype)
    if key in colors:
        lp.fill_color = colors[key]
        lp.frame_color = colors[key]
        lp.dither_pattern = 5
        lp.visible = True
    else:
        lp.visible = False
    view.set_layer_properties(it, lp)
    it.next()
try:
    x1, y1, x2, y2 = [float(v) for v in box.split(",")]  # noqa: F821
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
except NameError:
    view.zoom_fit()
view.save_image(png, 900, 560)  # noqa: F821
