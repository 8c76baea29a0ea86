# ------------------------------------------------------------------------
# pkgIndex.tcl                      package index of the cell generators
# ------------------------------------------------------------------------

package ifneeded cellgen 0.1 [list source [file join $dir cellgen.tcl]]
