# No kit look-alikes: XOR diffusion, poly, li1 and met1 of a cedar cell against
# every sky130_fd_sc_hd cell of the same width (KLayout Python: Tcl has no
# geometry engine). Prints "kit_xor: <cell> unique (N kit cells of its width)"
# or "kit_xor: <cell> EQUALS <kit cell>" and exits 1 on any equal.
# klayout -b -r flow/kit_xor.py -rd gds=CEDAR.gds -rd cell=NAME -rd kit=KIT.gds
import sys
import pya

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}

def load(path):
    ly = pya.Layout()
    ly.read(path)
    return ly

def width(ly, c):
    # the cell's abutment box: its areaid.standardc (81/4), which hd cells and
    # cedar cells both carry (the kit has no prBoundary, and a bounding box
    # holds the nwell's overhang), else its bounding box
    li = ly.find_layer(81, 4)
    if li is not None:
        r = pya.Region(c.begin_shapes_rec(li))
        if not r.is_empty():
            return r.bbox().width()
    return c.bbox().width()

def region(ly, c, key):
    li = ly.find_layer(*LAYERS[key])
    if li is None:
        return pya.Region()
    return pya.Region(c.begin_shapes_rec(li)).merged()

mine = load(gds)
me = mine.cell(cell)
if me is None:
    print("kit_xor: no cell %s in %s" % (cell, gds))
    sys.exit(2)
theirs = load(kit)
w = width(mine, me) * mine.dbu
same = []
for k in theirs.each_cell():
    if not k.name.startswith("sky130_fd_sc_hd__"):
        continue
    if abs(width(theirs, k) * theirs.dbu - w) > 1e-6:
        continue
    # compare in the same database unit
    equal = True
    for key in LAYERS:
        a = region(mine, me, key)
        b = region(theirs, k, key)
        if mine.dbu != theirs.dbu:
            b = b.transformed(pya.ICplxTrans(theirs.dbu / mine.dbu))
        if not (a ^ b).is_empty():
            equal = False
            break
    if equal:
        same.append(k.name)
    else:
        same.append(None)
equals = [n for n in same if n]
if equals:
    print("kit_xor: %s EQUALS %s" % (cell, ", ".join(equals)))
    sys.exit(1)
print("kit_xor: %s unique (%d kit cells of its width %.2f um)" % (cell, len(same), w))
