# vb::tech -- technology and template parameters, kept apart from the generators.
# Every number the template and the wiring procs use lives here (um unless noted).
# docs/template.md is generated from these values (make docs).

namespace eval vb {
    variable T
    ::array set T {
        grid        0.005
        site        0.46
        sitename    vbsite
        height      4.08
        track       0.34
        ntracks     12

        rail_m1_w   0.48
        rail_li_w   0.17
        rail_mcon_dx 0.46

        nwell_y     2.04
        impl_y      2.04

        ndiff_bot   0.30
        ndiff_top   1.25
        pdiff_bot   2.30
        pdiff_top   3.78

        margin      0.02

        licon       0.17
        licon_sp    0.17
        mcon        0.17
        mcon_sp     0.19
        via1        0.15
        poly_encl   0.05
        poly_encl1  0.08
        li_encl1    0.08
        m1_encl     0.03
        m1_encl1    0.06
        li_w        0.17
        m1_w        0.14

        sp_poly     0.21
        sp_diff     0.27
        sp_li       0.17
        sp_m1       0.14

        pc_lo       1.525
        pc_hi       2.025

        bias_cols   {}
    }

    # Device types the library may use: generator, kind (n/p), kit minimum W, our minimum L.
    # lvt types are held to L >= 0.35 um by the mission (near-threshold cells).
    variable DEV
    ::array set DEV {
        nfet_01v8       {gen sky130_fd_pr__nfet_01v8     kind n wmin 0.42 lmin 0.15 gate nmos}
        pfet_01v8_hvt   {gen sky130_fd_pr__pfet_01v8_hvt kind p wmin 0.42 lmin 0.15 gate pmoshvt}
        nfet_01v8_lvt   {gen sky130_fd_pr__nfet_01v8_lvt kind n wmin 0.42 lmin 0.35 gate nmoslvt}
        pfet_01v8_lvt   {gen sky130_fd_pr__pfet_01v8_lvt kind p wmin 0.42 lmin 0.35 gate pmoslvt}
    }

    # Derived: spacing an edge shape keeps from the cell boundary so two abutting cells
    # still meet the relaxed spacing (rule + margin) between them.
    proc edge {what} {
        variable T
        return [expr {($T(sp_$what) + $T(margin)) / 2.0}]
    }

    # Number of contact cuts Magic writes along a contact area of length len.
    proc ncuts {len} {
        variable T
        set pitch [expr {$T(licon) + $T(licon_sp)}]
        return [expr {int(floor(($len - $T(licon)) / $pitch + 1e-6)) + 1}]
    }

    proc snap {x} {
        variable T
        return [expr {round($x / $T(grid)) * $T(grid)}]
    }

    # um -> a Magic coordinate.  Always in um: the generators may refine Magic's
    # internal grid while a cell is being drawn, so internal units are not fixed.
    proc iu {x} {
        return [format %.4fum $x]
    }
    # A rectangle in um -> the same box in the current internal units.
    proc iubox {x1 y1 x2 y2} {
        box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
        return [box values]
    }

    # Track centres: x of vertical track k, y of horizontal track j.
    proc tx {k} { variable T; return [expr {$T(site) / 2.0 + $k * $T(site)}] }
    proc ty {j} { variable T; return [expr {$T(track) / 2.0 + $j * $T(track)}] }
}
