# Planted fault for the look-alike check: a kit cell's own layout under a
# cedar name, in build/ only. klayout -b -r tests/cases/kit_copy.py
#   -rd kit=KIT.gds -rd src=sky130_fd_sc_hd__dfxtp_1 -rd name=cedar_copy -rd out=OUT.gds
import pya
ly = pya.Layout()
ly.read(kit)
c = ly.cell(src)
c.name = name
ly.write(out, pya.SaveLayoutOptions())
