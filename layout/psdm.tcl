# CELLS
set layout_dir [file dirname [file normalize [info script]]]
foreach cell {psdm_loopfilter psdm_comparator psdm_clkgen psdm_core} {
    source [file join $layout_dir $cell.tcl]
}

# WRITE THE CELLS
# Magic runs in build/layout. Each leaf is saved with its generated devices before the core reads it.
foreach cell {psdm_loopfilter psdm_comparator psdm_clkgen psdm_core} {
    draw_$cell
    save $cell
    writeall force
}
foreach cell {psdm_loopfilter psdm_comparator psdm_clkgen psdm_core} {
    load $cell
    gds write $cell
}
quit -noprompt
