# ITAL package index

package ifneeded ital 0.1 [list apply {{dir} {
    foreach stage {ital liberty readback roundtrip command header extract arcs table deck run shift netlists char refine train fit scale nbti write report bench mapping histograms activity adder adder_deck} {
        source [file join $dir $stage.tcl]
    }
    package provide ital 0.1
}} $dir]
