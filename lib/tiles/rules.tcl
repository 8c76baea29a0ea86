# ------------------------------------------------------------------------
# rules.tcl                         design-rule values used by the tiles
# ------------------------------------------------------------------------

namespace eval tiles {
    variable grid 5

    # name               nm     SkyWater periphery rule
    variable rules {
        poly_width        150   poly.1a
        poly_space        210   poly.2
        poly_diff_space    75   poly.4
        diff_overhang     250   poly.7
        poly_endcap       130   poly.8
        diff_width        150   difftap.1
        mos_width_min     420   difftap.2
        diff_space        270   difftap.3
        nwell_pdiff       180   difftap.8
        nwell_ntap        180   difftap.10
        ndiff_nwell       340   difftap.9
        licon_size        170   licon.1
        licon_space       170   licon.2
        diff_licon         40   licon.5a
        diff_licon_end     60   licon.5c
        tap_licon_end     120   licon.7
        poly_licon         50   licon.8
        poly_licon_end     80   licon.8a
        licon_gate         55   licon.11
        pcon_diff         190   licon.14
        li_width          170   li.1
        li_space          170   li.3
        li_licon_end       80   li.5
        mcon_size         170   ct.1
        mcon_space        190   ct.2
        m1_width          140   m1.1
        m1_space          140   m1.2
        m1_mcon            30   m1.4
        m1_mcon_end        60   m1.5
        via_size          150   via.1a
        via_space         170   via.2
        m1_via             55   via.4a
        m1_via_end         85   via.5a
        m2_width          140   m2.1
        m2_space          140   m2.2
        m2_via             55   m2.4
        m2_via_end         85   m2.5
        via2_size         200   via2.1a
        m2_via2            40   via2.4
        m2_via2_end        85   via2.4a
        m3_width          300   m3.1
        m3_space          300   m3.2
        m3_via2            65   m3.4
        via3_size         200   via3.1
        m3_via3            60   via3.4
        m4_width          300   m4.1
        m4_space          300   m4.2
        via4_size         800   via4.1
        m5_width         1600   m5.1
        m5_space         1600   m5.2
        nwell_width       840   nwell.1
        res_head         2160   licon.1c+li.5
        res_cut_inset      80   li.5
        res_body_min      350   p+poly.1a
        res_space         480   poly.9
        res_diff_space    480   poly.9
    }

    # kit devices and the smallest sizes their models take
    variable devices {
        nfet_01v8   {kind mos diff ndiff contact ndc well {} wmin 0.42 lmin 0.15}
        pfet_01v8   {kind mos diff pdiff contact pdc well nwell wmin 0.42 lmin 0.15}
        res_high_po {kind res widths {0.35 0.69 1.41 2.85 5.73}}
    }
}

proc tiles::rule {name} {
    variable rules
    foreach {key value ref} $rules {
        if {$key eq $name} {return $value}
    }
    error "tiles: no design rule named '$name'"
}

proc tiles::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "tiles: unknown device '$name' (known: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $name]
}
