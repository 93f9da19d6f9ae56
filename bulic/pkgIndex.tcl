# ---------------------------------------------------------------------------
# pkgIndex.tcl : package index for the bulic Tcl package
# ---------------------------------------------------------------------------

package ifneeded bulic 0.1 [list source [file join $dir bulic.tcl]]
