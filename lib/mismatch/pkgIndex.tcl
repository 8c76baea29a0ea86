# ------------------------------------------------------------------------
# pkgIndex.tcl                      package index of the mismatch sizing
# ------------------------------------------------------------------------

package ifneeded mismatch 0.1 [list apply {{dir} {
    foreach file {mismatch avt_nfet_01v8} {
        source [file join $dir $file.tcl]
    }
    package provide mismatch 0.1
}} $dir]
