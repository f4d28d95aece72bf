proc import_die {msg} {
    puts stderr "import.tcl: $msg"
    exit 1
}

# Device folder, ITRIM_DEVICES_DIR or build/devices
set devdir build/devices
if {[info exists ::env(ITRIM_DEVICES_DIR)] && $::env(ITRIM_DEVICES_DIR) ne ""} {
    set devdir $::env(ITRIM_DEVICES_DIR)
}
if {![file isdirectory $devdir]} {
    import_die "no folder $devdir (run make_devices.py first)"
}
# Read from inside the folder, so that GDS_FILE is the bare file name
set here [pwd]
cd $devdir

set gdsfiles [lsort [glob -nocomplain *.gds]]
if {[llength $gdsfiles] == 0} {
    import_die "no GDS files in $devdir"
}

# Read-only, so that the .mag keeps GDS_FILE, GDS_START and GDS_END and Magic's GDS output
# copies the PCell geometry byte for byte. Magic looks GDS_FILE up in its search path when it
# writes GDS, and every such run must addpath build/devices.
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

    # Written file: GDS_FILE relative, no absolute path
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
