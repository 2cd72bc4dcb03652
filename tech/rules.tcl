# cedar rules and grid: every number the layout library uses, in um, from the
# sky130 design rules (Magic sky130A.tech DRC section names in brackets).
namespace eval rules {
    variable grid      0.005   ;# manufacturing grid
    variable site_w    0.46    ;# unithd site width
    variable row_h     2.72    ;# unithd row height
    variable rail_w    0.48    ;# met1 VPWR/VGND rails, centred on the row edges
    variable lirail_w  0.17    ;# li1 rail under the met1 rail

    # routing grid of the sky130hd platform (make_tracks.tcl): met1 rows, met2 columns
    variable trk_y0    0.17
    variable trk_dy    0.34
    variable trk_x0    0.23
    variable trk_dx    0.46

    # device rows: nmos diffusion starts at yn0, pmos diffusion ends at yp1
    variable yn0       0.235
    variable yp1       2.485
    variable nwell_y0  1.305   ;# nwell bottom: pdiff - 0.18 [diff/tap.8], ndiff + 0.34 [diff/tap.9]
    variable nwell_ext 0.19    ;# nwell beyond the cell edge, as hd cells draw it
    # implants span the cell's width, as hd cells draw them, so that they merge
    # with a neighbour's at the shared edge [nsdm.1/.2, psdm.1/.2]
    variable nsdm_y    {-0.19 1.015}
    variable psdm_y    {1.355 2.91}
    # HVTP likewise, over the p row to the cell's top edge
    variable hvtp_y    {1.25 2.72}

    variable diff_w    0.15    ;# [diff/tap.1]
    variable diff_sp   0.27    ;# [diff/tap.3]
    variable diff_edge 0.135   ;# diffusion to cell edge: half of diff_sp, so abutment is clean
    variable poly_w    0.15    ;# [poly.1a]
    variable poly_sp   0.21    ;# [poly.2]
    variable poly_diff 0.075   ;# field poly to diffusion [poly.4]
    variable endcap    0.13    ;# poly past the gate [poly.8]
    variable sd_ext    0.25    ;# diffusion past the gate [poly.7]
    variable cont      0.17    ;# licon and mcon side [licon.1, mcon.1]
    variable cont_sp   0.17    ;# licon to licon [licon.2]
    variable cont_gate 0.05    ;# diffusion licon to standard-cell gate [licon.11]
    variable cont_enc  0.04    ;# diffusion around licon [licon.5a]
    variable cont_enc1 0.06    ;# ... in one direction [licon.5c]
    variable pc_enc    0.05    ;# poly around poly licon [licon.8]
    variable pc_enc1   0.08    ;# ... in one direction [licon.8a]
    variable pc_diff   0.19    ;# poly licon to diffusion [licon.14]
    variable pc_pdiff  0.235   ;# poly licon to p diffusion [licon.9 + psdm.5a]
    variable li_w      0.17    ;# [li.1]
    variable li_sp     0.17    ;# [li.3]
    variable li_enc1   0.08    ;# li past a licon in one direction [li.5]
    variable li_area   0.0561  ;# [li.6]
    variable mcon_sp   0.19    ;# [mcon.2]
    variable m1_w      0.14    ;# [met1.1]
    variable m1_sp     0.14    ;# [met1.2]
    variable m1_enc    0.03    ;# met1 around mcon [met1.4]
    variable m1_enc1   0.06    ;# ... in one direction [met1.5]
    variable m1_area   0.083   ;# [met1.6]

    # derived pitches between gate edges along a diffusion
    variable gap_cont  [expr {2*$cont_gate + $cont}]                ;# 0.27, shared contacted node
    variable gap_ser   $poly_sp                                     ;# 0.21, series node, no contact
    variable end_ext   [expr {$cont_gate + $cont + $cont_enc}]      ;# 0.26, contacted diffusion end
    variable gap_break [expr {2*$end_ext + $diff_sp}]               ;# 0.79, two islands
}
