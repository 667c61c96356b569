proc fail {message} {
    puts stderr "extract.tcl: $message"
    exit 1
}

# SETTINGS
foreach name {APEX_CELL APEX_MAG_DIR APEX_OUT_DIR} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set cell $::env(APEX_CELL)
set mag_dir $::env(APEX_MAG_DIR)
set out_dir $::env(APEX_OUT_DIR)

# Magic creates an empty cell when the layout is not found, so check first.
set layout [file join $mag_dir $cell.mag]
if {![file exists $layout]} {
    fail "no layout $layout"
}

# EXTRACTION
# Errors inside a script leave Magic with exit status 0, so catch them and exit 1.
if {[catch {
    path search [concat $mag_dir [path search]]
    load $cell -dereference
    select top cell
    extract path $out_dir
    extract all

    ext2spice lvs
    ext2spice cthresh infinite
    ext2spice rthresh infinite
    ext2spice -p $out_dir -o [file join $out_dir $cell.spice]
} message]} {
    fail $message
}

quit -noprompt
