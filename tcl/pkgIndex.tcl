# ITAL package index

package ifneeded ital 0.1 [list apply {{dir} {
    foreach stage {
        ital liberty/liberty liberty/readback liberty/roundtrip command
        char/header char/extract char/arcs char/table char/deck char/run char/shift char/netlists char/char
        char/refine ageing/train ageing/fit ageing/scale ageing/check ageing/nbti char/write report/report report/bench
        design/mapping report/histograms design/activity design/adder design/adder_deck
    } {
        source [file join $dir $stage.tcl]
    }
    package provide ital 0.1
}} $dir]
