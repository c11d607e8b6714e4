# ITAL cell extraction for Magic

proc ital_extract {} {
    # Read the inputs from the environment
    foreach name {ITAL_CELL ITAL_MAG_DIR ITAL_OUT_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "environment variable $name is not set"
        }
    }
    set cell $::env(ITAL_CELL)
    set mag_dir [file normalize $::env(ITAL_MAG_DIR)]
    set out_dir [file normalize $::env(ITAL_OUT_DIR)]

    # Check the inputs first, because load of a missing file makes an empty cell
    set layout [file join $mag_dir $cell.mag]
    if {![file readable $layout]} {
        error "no layout $layout"
    }
    if {![file isdirectory $out_dir]} {
        error "no output folder $out_dir"
    }
    set ext_file [file join $out_dir $cell.ext]
    set netlist [file join $out_dir $cell.spice]
    file delete -force $ext_file $netlist

    # Load the layout
    load [file join $mag_dir $cell]

    # Extract into the output folder, because a plain extract all writes
    # the .ext next to the kit's layout
    extract path $out_dir
    extract all
    if {![file exists $ext_file]} {
        error "extract wrote no $ext_file"
    }

    # Read the .ext from the output folder
    # ext2spice looks only in the working folder, and when the file is missing
    # it prints a message without failing, so the netlist is checked below.
    cd $out_dir

    # Keep every capacitor, setting cthresh after lvs, which resets it to infinity
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $netlist
    if {![file exists $netlist] || [file size $netlist] == 0} {
        error "ext2spice wrote no $netlist"
    }
}

# Exit 1 on any failure, quit cleanly only on success
if {[catch {ital_extract} message]} {
    puts stderr "ital extract: $message"
    exit 1
}
quit -noprompt
