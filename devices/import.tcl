# import.tcl -- turn each device GDS into a read-only Magic cell.
#
# Run from the project root, after make_devices.py:
#   PDK=ihp-sg13g2 magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#     devices/import.tcl </dev/null
#
# Folder: $ITRIM_DEVICES_DIR if set, else build/devices (relative to the
# current directory).  For every <variant>.gds there it writes
# <variant>.mag beside it.  The GDS is read with "gds readonly true", so
# the .mag keeps GDS_FILE/GDS_START/GDS_END and Magic's GDS output copies
# the kit PCell geometry byte for byte instead of regenerating it.
#
# GDS_FILE is the bare file name (the GDS is read from inside the folder).
# Magic looks that name up in its cell search path when it writes GDS, so
# every Magic run that writes GDS of a cell using these devices must do
# "addpath build/devices" (or the folder's path from its own cwd).
# Exit code: 0 on success, 1 on any error.

proc import_die {msg} {
    puts stderr "import.tcl: $msg"
    exit 1
}

set devdir build/devices
if {[info exists ::env(ITRIM_DEVICES_DIR)] && $::env(ITRIM_DEVICES_DIR) ne ""} {
    set devdir $::env(ITRIM_DEVICES_DIR)
}
if {![file isdirectory $devdir]} {
    import_die "no folder $devdir (run make_devices.py first)"
}
set here [pwd]
cd $devdir

set gdsfiles [lsort [glob -nocomplain *.gds]]
if {[llength $gdsfiles] == 0} {
    import_die "no GDS files in $devdir"
}

gds readonly true

foreach gfile $gdsfiles {
    set name [file rootname $gfile]
    gds read $gfile
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        import_die "$gfile has no top cell named $name"
    }
    load $name -silent
    set gf [lindex [property GDS_FILE] 0]
    if {$gf eq ""} {
        import_die "$name: no GDS_FILE property after gds read"
    }
    if {[file pathtype $gf] ne "relative"} {
        property GDS_FILE [file tail $gf]
    }
    save $name
    select top cell
    puts "import.tcl: $name.mag  bbox [box values] um  GDS_FILE [property GDS_FILE]"

    # Check the written file: GDS_FILE relative, no absolute path anywhere.
    set fh [open $name.mag r]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        if {[regexp {^string GDS_FILE (.*)$} $line -> v] && [file pathtype $v] ne "relative"} {
            import_die "$name.mag: GDS_FILE is not relative: $v"
        }
        if {[regexp {(^|\s)/[A-Za-z]} $line]} {
            import_die "$name.mag: absolute path in line: $line"
        }
    }
}

cd $here
quit -noprompt
