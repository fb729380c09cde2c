source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set build_script [file join $root gen build.tcl]
set cases [file join $root tests cases]
set good [file join $cases dlhq_good.spice]
set scratch [scratch_folder gen]
configure -tmpdir $scratch

source [file join $root gen chlkgen.tcl]
chl::load_template

set good_text [read_text $good]

# netlist edits, each failing when it finds nothing to change

proc with_param {text args} {
    foreach {device key value} $args {
        if {![regsub -line "^(X$device\\s.*\\s)$key=\\S+" $text "\\1$key=$value" text]} {
            error "no $key= on X$device"
        }
    }
    return $text
}

proc without_param {text device key} {
    if {![regsub -line "^(X$device\\s.*)\\s$key=\\S+" $text {\1} text]} {
        error "no $key= on X$device"
    }
    return $text
}

proc without_line {text pattern} {
    set kept {}
    foreach line [split $text \n] {
        if {![string match $pattern $line]} {lappend kept $line}
    }
    if {[llength $kept] == [llength [split $text \n]]} {
        error "no line matches $pattern"
    }
    return [join $kept \n]
}

proc replace_text {text from to} {
    if {[string first $from $text] < 0} {error "no $from in the netlist"}
    return [string map [list $from $to] $text]
}

# layouts without magic

proc layout_text {text} {
    set path [makeFile $text layout.spice]
    return [chl::layout latch 1 [chl::read_netlist $path chl_dlhq_x1]]
}

proc layout_with {args} {
    return [layout_text [with_param $::good_text {*}$args]]
}

proc accepts {args} {
    layout_with {*}$args
    return accepted
}

# building through gen/build.tcl

proc tree {dir {prefix {}}} {
    set found {}
    set paths [concat [glob -nocomplain -directory $dir *] \
        [glob -nocomplain -directory $dir -types hidden *]]
    foreach path $paths {
        set name [file tail $path]
        if {$name in {. ..}} continue
        lappend found $prefix$name
        if {[file type $path] eq "directory"} {
            lappend found {*}[tree $path $prefix$name/]
        }
    }
    return [lsort $found]
}

# exit status, stderr and stdout, failing only when tclsh could not be started
proc run_build {out args} {
    set stdout_path [makeFile {} build.stdout]
    set stderr_path [makeFile {} build.stderr]
    lassign [run_program gen/build.tcl [info nameofexecutable] $::build_script {*}$args -out $out \
        >$stdout_path 2>$stderr_path] status
    return [list $status [string trim [read_text $stderr_path]] [string trim [read_text $stdout_path]]]
}

# a refusal raises the build's stderr, after making sure nothing was left
proc refused {args} {
    set name out[incr ::outs]
    set out [makeDirectory $name]
    try {
        lassign [run_build $out {*}$args] status message
        set left [tree $out]
    } finally {
        removeDirectory $name
    }
    if {$status == 0} {error "built anyway"}
    if {$left ne {}} {error "refused but left [join $left]"}
    if {$message eq {}} {error "exit $status with nothing on stderr"}
    error $message
}

proc refused_text {name text} {
    return [refused chl_dlhq_x1 -netlist [makeFile $text $name]]
}

proc with_pdk_root {path script} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $path
    try {
        uplevel 1 $script
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

# refusals before anything is written

test build-no-width {a device without w= is refused} -body {
    refused_text no_width.spice [without_param $good_text MN2 w]
} -returnCodes error -match glob -result {build: netlist *: MN2 has no w}

test build-no-device {a device missing from the netlist is refused} -body {
    refused_text no_device.spice [without_line $good_text {XMN4 *}]
} -returnCodes error -match glob -result {build: aoi22 of D, GATE, gn, y to x: no nmos has its gate on y *}

test build-narrow {a width below 0.30 um is refused} -body {
    refused_text narrow.spice [with_param $good_text MN0 w 0.29u]
} -returnCodes error -match glob -result {build: device MN0 is 0.290 um wide, below the least of 0.30 um}

test build-unknown-cell {an unknown cell name is refused} -body {
    refused chl_nocell -netlist $good
} -returnCodes error -match glob -result {build: unknown cell 'chl_nocell'*}

test build-unknown-kit {an unknown kit is refused} -body {
    refused chl_dlhq_x1 -kit nokit -netlist $good
} -returnCodes error -match glob -result {build: unknown kit 'nokit'*}

test build-short-line {a device line without its model and sizes is refused} -body {
    refused_text short_line.spice [replace_text $good_text \
        {XMN2 x GATE n1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1} {XMN2 x GATE n1}]
} -returnCodes error -match glob -result {build: netlist *: device line 'XMN2 x GATE n1' is short}

test build-truncated {a netlist cut off inside a device line is refused for its missing .ends} -body {
    refused chl_dlhq_x1 -netlist [file join $cases dlhq_truncated.spice]
} -returnCodes error -match glob -result {build: netlist *: .subckt chl_dlhq_x1 has no .ends}

test build-bad-length {a width that is not a length is refused} -body {
    refused_text bad_length.spice [with_param $good_text MN1 w abcu]
} -returnCodes error -match glob -result {build: *MN1 has w=abcu, which is not a length}

test build-no-subckt {a netlist without the cell's .subckt is refused} -body {
    refused_text no_subckt.spice [replace_text $good_text {.subckt chl_dlhq_x1 } {.subckt chl_dlhq_x2 }]
} -returnCodes error -match glob -result {build: netlist * has no .subckt chl_dlhq_x1}

test build-no-ends {a .subckt without .ends is refused} -body {
    refused_text no_ends.spice [without_line $good_text .ends]
} -returnCodes error -match glob -result {build: netlist *: .subckt chl_dlhq_x1 has no .ends}

test build-unknown-model {a device of another model is refused} -body {
    refused_text unknown_model.spice [replace_text $good_text \
        {XMN0 gn GATE VSS VSS sg13_lv_nmos} {XMN0 gn GATE VSS VSS sg13_hv_nmos}]
} -returnCodes error -match glob -result {build: netlist *: MN0 uses model 'sg13_hv_nmos'*}

test build-no-netlist {a missing netlist file is refused} -body {
    refused chl_dlhq_x1 -netlist [file join $scratch none.spice]
} -returnCodes error -match glob -result {build: netlist */none.spice is missing}

test build-usage {a build without a cell prints the usage and exits 2} -body {
    set stderr_path [makeFile {} usage.stderr]
    lassign [run_program gen/build.tcl [info nameofexecutable] $build_script 2>$stderr_path] status
    list $status [string trim [read_text $stderr_path]]
} -result {2 {usage: build.tcl CELL ?-kit KIT? ?-netlist FILE? ?-out DIR?}}

test layout-unknown-family {an unknown family is refused} -body {
    chl::layout flipflop 1 [chl::read_netlist $good chl_dlhq_x1]
} -returnCodes error -match glob -result {unknown family 'flipflop': known are ckmux, detff, icg, latch}

test layout-unknown-drive {an unknown drive is refused} -body {
    chl::layout latch 3 [chl::read_netlist $good chl_dlhq_x1]
} -returnCodes error -match glob -result {family latch has no drive 3: known are 1}

# width limits, just inside and just past

test width-least-inside {MN0 at 0.30 um is accepted} -body {
    accepts MN0 w 0.30u
} -result accepted

test width-least-past {MN0 at 0.29 um is refused} -body {
    layout_with MN0 w 0.29u
} -returnCodes error -match glob -result {device MN0 is 0.290 um wide, below the least of 0.30 um}

test width-row-nmos-inside {MN0 at 0.96 um is accepted} -body {
    accepts MN0 w 0.96u
} -result accepted

test width-row-nmos-past {MN0 at 0.97 um is refused} -body {
    layout_with MN0 w 0.97u
} -returnCodes error -match glob -result {device MN0 is 0.970 um wide, above the 0.96 um*}

test width-row-pmos-inside {MP0 at 1.24 um is accepted} -body {
    accepts MP0 w 1.24u
} -result accepted

test width-row-pmos-past {MP0 at 1.25 um is refused} -body {
    layout_with MP0 w 1.25u
} -returnCodes error -match glob -result {device MP0 is 1.250 um wide, above the 1.24 um*}

test width-core-nmos-inside {MN1 to MN4 at 0.56 um are accepted} -body {
    accepts MN1 w 0.56u MN2 w 0.56u MN3 w 0.56u MN4 w 0.56u
} -result accepted

test width-core-nmos-past {MN1 to MN4 at 0.57 um are refused} -body {
    layout_with MN1 w 0.57u MN2 w 0.57u MN3 w 0.57u MN4 w 0.57u
} -returnCodes error -match glob -result {device MN1 is 0.570 um wide, above the 0.56* um*}

test width-core-pmos-top-inside {MP1 to MP4 at 0.98 um are accepted} -body {
    accepts MP1 w 0.98u MP2 w 0.98u MP3 w 0.98u MP4 w 0.98u
} -result accepted

test width-core-pmos-top-past {MP1 to MP4 at 0.99 um are refused} -body {
    layout_with MP1 w 0.99u MP2 w 0.99u MP3 w 0.99u MP4 w 0.99u
} -returnCodes error -match glob -result {device MP1 is 0.990 um wide, above the 0.98* um*}

test width-core-pmos-bottom-inside {MP1 to MP4 at 0.74 um are accepted} -body {
    accepts MP1 w 0.74u MP2 w 0.74u MP3 w 0.74u MP4 w 0.74u
} -result accepted

test width-core-pmos-bottom-past {MP1 to MP4 at 0.73 um are refused} -body {
    layout_with MP1 w 0.73u MP2 w 0.73u MP3 w 0.73u MP4 w 0.73u
} -returnCodes error -match glob -result {device MP1 is 0.730 um wide, below the least of 0.74 um}

test width-core-unequal {MN3 alone at 0.42 um is refused} -body {
    layout_with MN3 w 0.42u
} -returnCodes error -match glob -result {device MN3 must be as wide as MN1 (0.55 um)*}

# device parameters

test device-length {a gate length other than 0.13 um is refused} -body {
    layout_with MN1 l 0.15u
} -returnCodes error -match glob -result {device MN1 has l=0.15 um, the row is drawn for 0.13 um}

test device-multiplier {m=2 is refused} -body {
    layout_with MN1 m 2
} -returnCodes error -match glob -result {device MN1 has m=2*}

test device-fingers {ng=2 is refused, a stage draws one finger} -body {
    layout_with MN1 ng 2
} -returnCodes error -match glob -result {device MN1 has ng=2, the stage draws one finger}

# drawn layout

test layout-sites {the width is a whole number of 0.48 um sites} -body {
    set sites [expr {[dict get [layout_text $good_text] width] / 0.48}]
    expr {$sites >= 1 && abs($sites - round($sites)) < 1e-6}
} -result 1

test layout-labels {the labels are exactly D GATE Q VDD VSS} -body {
    lsort [lmap entry [dict get [layout_text $good_text] labels] {lindex $entry 0}]
} -result {D GATE Q VDD VSS}

# full builds, with magic and klayout

test build-good {the good netlist leaves exactly the three views} -setup {
    set out [makeDirectory good]
} -body {
    lassign [run_build $out chl_dlhq_x1 -netlist $good] status message
    if {$status} {error $message}
    tree $out
} -cleanup {
    removeDirectory good
} -result {gds gds/chl_dlhq_x1.gds lef lef/chl_dlhq_x1.lef mag mag/chl_dlhq_x1.mag}

test build-width-line {a good build prints the cell's width} -setup {
    set out [makeDirectory width]
} -body {
    lassign [run_build $out chl_dlhq_x1 -netlist $good] status message width
    if {$status} {error $message}
    set width
} -cleanup {
    removeDirectory width
} -result {chl_dlhq_x1: 5.76 um wide}

test build-no-magicrc {a PDK_ROOT without the kit's magicrc leaves nothing} -setup {
    set pdk [makeDirectory empty_pdk]
} -body {
    with_pdk_root $pdk {refused chl_dlhq_x1 -netlist $good}
} -cleanup {
    removeDirectory empty_pdk
} -returnCodes error -match glob -result {build: no magicrc for ihp-sg13g2 under *}

# a magicrc that quits makes magic end before it draws anything
test build-magic-fails {a magic run that writes no views leaves nothing} -setup {
    set pdk [makeDirectory quitting_pdk]
    set magic_folder [file join $pdk ihp-sg13g2 libs.tech magic]
    file mkdir $magic_folder
    makeFile {quit -noprompt} ihp-sg13g2.magicrc $magic_folder
} -body {
    with_pdk_root $pdk {refused chl_dlhq_x1 -netlist $good}
} -cleanup {
    removeDirectory quitting_pdk
} -returnCodes error -match glob -result {build: magic wrote no chl_dlhq_x1.mag*}

# the tighter of the row's and the stage's limits is the one applied
set lone [dict create devices [dict create MN9 [dict create type nmos w 0.90 l 0.13 ng 1 m 1]]]

test limit-family-tighter {a stage limit below the row's applies} -body {
    chl::check_width $lone MN9 {} 0.80
} -returnCodes error -match glob -result {*above the 0.8 um that the row holds for MN9 in this stage}

test limit-row-tighter {a stage limit above the row's leaves the row's} -body {
    dict set lone devices MN9 w 0.97
    chl::check_width $lone MN9 {} 1.50
} -returnCodes error -match glob -result {*above the 0.96 um that the row holds}

test limit-family-floor {a stage floor above the least width applies} -body {
    dict set lone devices MN9 w 0.40
    chl::check_width $lone MN9 0.50 {}
} -returnCodes error -match glob -result {*below the least of 0.5 um}

test limit-least-floor {a stage floor below the least width leaves 0.30} -body {
    dict set lone devices MN9 w 0.29
    chl::check_width $lone MN9 0.20 {}
} -returnCodes error -match glob -result {*below the least of 0.30 um}

cleanupTests
file delete -force $scratch
