# ------------------------------------------------------------------------
# pkgIndex.tcl                      package index of the tiles library
# ------------------------------------------------------------------------

package ifneeded tiles 0.1 [list apply {{dir} {
    foreach file {rules geom via_stack mos pair mirror guard_ring ladder route} {
        source [file join $dir $file.tcl]
    }
    package provide tiles 0.1
}} $dir]
