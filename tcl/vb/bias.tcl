# vb::bias -- body-bias island parameters (docs/bias.md is generated from these).
#
# The island: two rows sharing a VGND rail (the lower one mirrored), their p-well
# halves isolated over one deep nwell, closed left and right by `biasend` cells.  Row
# coordinates below are those of one row (VGND at y 0, VPWR at y 4.08); the island
# figure and verify/island.tcl mirror them for the lower row.  um throughout.
namespace eval vb {
    variable BIAS
    ::array set BIAS {
        dnw_y       3.68
        pdiff_top   3.66
        dnw_in      1.03
        dnw_out     0.40
        dnw_w       3.00
        dnw_sp      6.30
        dnw_nwell   4.50
        nwell_sp    1.27
        ndiff_nwell 0.34
        end_sites   15
        end_xn      0.23
        end_y0      0.66
        tap_sites   2
        strap_w     0.26
        vnb_x       0.23
        vpb_x       0.69
        lu_reach    15.0
    }
    # dnw_y      top edge of the deep nwell in a row: the nwell band (from 2.04) covers
    #            it by dnw_in inside, and by dnw_out outside up to the VPWR axis 4.08
    # pdiff_top  pfet diffusion of an island cell ends here: pdiff may not straddle the
    #            deep-nwell edge (dnwell.5), + the project's 0.02 margin
    # end_y0     the end-cap's nwell column starts this far above VGND: an nfet of a row
    #            sharing VGND keeps 0.34 + margin from it, and two columns of such rows
    #            keep 1.27 + margin (nwell.2a); the island closes the ring across VGND
    #            with nwell of its own (verify/island.tcl)
    # end_xn     the end-cap's nwell column starts this far from its island-side edge
    #            (ndiff of a neighbour sits >= 0.145 inside its own cell: 0.145 + 0.23
    #            >= ndiff_nwell + margin)
    # vnb_x/vpb_x  centres of the met2 straps in tapbias
}

# Derived end-cap x positions, measured from the end-cap's island-side edge.
proc vb::bias_x {what} {
    variable BIAS
    variable T
    switch $what {
        xn   { return $BIAS(end_xn) }
        xd   { return [expr {$BIAS(end_xn) + $BIAS(dnw_in)}] }
        xo   { return [expr {$BIAS(end_xn) + $BIAS(dnw_in) + $BIAS(dnw_out)}] }
        xs   { return [expr {$BIAS(end_xn) + $BIAS(dnw_in) + $BIAS(dnw_nwell) + $T(margin)}] }
        we   { return [expr {$BIAS(end_sites) * $T(site)}] }
        default { vb::fail "vb::bias_x: unknown '$what'" }
    }
}

# The end-cap's options: no template wells (it draws its own), implant bands as the row
# except in the last site, which has tap's blocks around its two taps.
proc vb::bias_end_opts {} {
    variable T
    set we [vb::bias_x we]; set x0 [expr {$we - $T(site)}]
    return [list class {CORE WELLTAP} nwell 0 pwell 0 implants [list \
        [list NSDM 0 0 $x0 2.04] [list PSDM 0 2.04 $x0 4.08] [list HVTP 0 2.04 $x0 4.08] \
        [list PSDM $x0 0 $we 1.03] [list NSDM $x0 1.03 $we 2.04] \
        [list PSDM $x0 2.04 $we 3.02] [list NSDM $x0 3.02 $we 4.08] [list HVTP $x0 2.04 $we 3.02]]]
}

# Clip the nwell of the cell being drawn to its row band (y >= nwell_y, 0 <= x <= width)
# and restore the p-well under it: generated pfets bring their own nwell, which may
# reach past the band.
# Magic shrinks (or splits) the VNB label when the sliver covers part of its p-well:
# every label inside the band (clear of the rails) is erased and VNB drawn again over the
# whole band, so call this before the cell's signal pins.
proc vb::bias_clipwell {} {
    variable T
    variable width
    vb::erase_rect nwell -1 -1 [expr {$width + 1}] $T(nwell_y)
    vb::erase_rect nwell -1 -1 0 [expr {$T(height) + 1}]
    vb::erase_rect nwell $width -1 [expr {$width + 1}] [expr {$T(height) + 1}]
    vb::rect pwell 0 0 $width $T(nwell_y)
    vb::iubox 0 0 $width $T(nwell_y)
    erase labels
    vb::pin VNB pwell 0 0 $width $T(nwell_y) inout ground
}
