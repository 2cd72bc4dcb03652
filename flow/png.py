# Render a GDS cell to PNG (KLayout Python: Tcl has no renderer).
# klayout -zz -r flow/png.py -rd gds=F -rd cell=C -rd out=PNG
import pya
lv = pya.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.load_layout(gds, 0)
lay = lv.active_cellview().layout()
lv.active_cellview().cell = lay.cell(cell)
lv.add_missing_layers()
keep = {(64, 20): "#9fd3ff", (65, 20): "#3cb043", (66, 20): "#d62728", (67, 20): "#7f3fbf",
        (66, 44): "#000000", (67, 44): "#ff7f0e", (68, 20): "#1f77b4", (81, 4): "#cccccc"}
it = lv.begin_layers()
while not it.at_end():
    p = it.current()
    key = (p.source_layer, p.source_datatype)
    if key in keep:
        p.fill_color = p.frame_color = int(keep[key][1:], 16)
        p.transparent = True
        p.dither_pattern = 5 if key in ((64, 20), (81, 4)) else 1
        p.visible = True
    else:
        p.visible = False
    lv.set_layer_properties(it, p)
    it.next()
lv.max_hier()
lv.zoom_fit()
lv.save_image(out, 1600, 700)
