source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch [scratch_folder pinaccess]
configure -tmpdir [file join $scratch tcltest]
set work [file join $scratch work]
file mkdir $work

source [file join $root pinaccess grade.tcl]
source [file join $root pinaccess figures.tcl]

set flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set platform [file join $flow platforms ihp-sg13g2]
set tracks [file join $platform make_tracks.tcl]
set kit_lefs [list [file join $platform lef sg13g2_tech.lef] [file join $platform lef sg13g2_stdcell.lef]]

proc built {path} {
    if {![file readable $path]} {error "$path is missing: run make first"}
    return $path
}

proc lef_with_pin {name y0 y1 {layer Metal1}} {
    global work
    write_text [file join $work $name.lef] [join [list \
        "MACRO test_cell" \
        "  PIN A" \
        "    DIRECTION INPUT ;" \
        "    USE SIGNAL ;" \
        "    PORT" \
        "      LAYER $layer ;" \
        "        RECT 0.515 $y0 2.035 $y1 ;" \
        "    END" \
        "  END A" \
        "  PIN VDD" \
        "    USE POWER ;" \
        "    PORT" \
        "      LAYER Metal1 ;" \
        "        RECT 0 3.56 5 4.00 ;" \
        "    END" \
        "  END VDD" \
        "END test_cell"] \n]
}

# counting

test count-1.1 {a pin with two on-track points and one with a single one} -body {
    list [chl::pinaccess::count {{840 1260 Metal1} {1260 1260 Metal1}} 0 420] \
        [chl::pinaccess::count {{840 1260 Metal1} {1000 1260 Metal1}} 0 420]
} -result {{2 2 2} {2 1 1}}

test count-1.2 {a point 1 nm either side of a track is not on it} -body {
    list [chl::pinaccess::on_track 839 0 420] [chl::pinaccess::on_track 840 0 420] [chl::pinaccess::on_track 841 0 420]
} -result {0 1 0}

test count-1.3 {two points on one track at different heights are one distinct track} -body {
    chl::pinaccess::count {{5460 1200 Metal1} {5460 1260 Metal1} {5040 1260 Metal1}} 0 420
} -result {3 3 2}

test count-1.4 {the track offset is taken from the track script} -body {
    set script [write_text [file join $work tracks.tcl] "make_tracks Metal2 -x_offset 0.06 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42\n"]
    lassign [chl::pinaccess::metal2_tracks $script] offset pitch
    list $offset $pitch [chl::pinaccess::on_track 480 $offset $pitch] [chl::pinaccess::on_track 420 $offset $pitch]
} -result {60 420 1 0}

test count-1.5 {a track script without Metal2 fails} -body {
    chl::pinaccess::metal2_tracks [write_text [file join $work notracks.tcl] "make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48\n"]
} -returnCodes error -match glob -result {*sets no x offset and pitch for Metal2}

# picking the least

set one {A p 0 0 N 3 1 1}
set two {A q 0 0 N 4 2 2}

test least-1.1 {the least is found on the first row read} -body {
    lindex [chl::pinaccess::least [list $one $two] on_track A] 0
} -result 1

test least-1.2 {the least is found on the last row read} -body {
    lindex [chl::pinaccess::least [list $two $one] on_track A] 0
} -result 1

test least-1.3 {rows of other cells are left out} -body {
    lindex [chl::pinaccess::least [list {B r 0 0 N 1 0 0} $two] on_track A] 0
} -result 2

test least-1.4 {each pin keeps its least over the configurations, in either order} -body {
    list [chl::pinaccess::by_pin [list {A p 0 0 N 5 3 3} {A p 1 0 N 5 2 1}]] \
        [chl::pinaccess::by_pin [list {A p 1 0 N 5 2 1} {A p 0 0 N 5 3 3}]]
} -result {{{A p} {2 1}} {{A p} {2 1}}}

test least-1.5 {no row of the graded cells fails} -body {
    chl::pinaccess::least [list $two] on_track B
} -returnCodes error -result {no row of B}

# pins on their tracks

test track-1.1 {a bar centred on 2.10 um is on its pin track} -body {
    chl::pinaccess::off_track [lef_with_pin on 1.995 2.205] 420
} -result {}

test track-1.2 {a bar centred 1 nm above 2.10 um is off its pin track} -body {
    chl::pinaccess::off_track [lef_with_pin above 1.996 2.206] 420
} -result A

test track-1.3 {a pin on another layer is off its pin track} -body {
    chl::pinaccess::off_track [lef_with_pin metal2 1.995 2.205 Metal2] 420
} -result A

test track-1.4 {a rectangle that cannot be read fails} -body {
    chl::pinaccess::off_track [lef_with_pin garbled 1.9x5 2.205] 420
} -returnCodes error -match glob -result {*pin A has a rectangle that cannot be read}

test track-1.5 {a missing LEF fails} -body {
    chl::pinaccess::off_track [file join $work none.lef] 420
} -returnCodes error -match glob -result {LEF * is missing}

# the grader's output

proc run_file {name text} {
    global work
    write_text [file join $work $name.txt] $text
}

test run-1.1 {an output read whole gives each pin its points} -body {
    chl::pinaccess::read_run [run_file good "pin c A\npin c B\nap c A 840 1260 Metal1\nplaced 1 cells\n"] c
} -result {{c A} {{840 1260 Metal1}} {c B} {}}

test run-1.2 {an output without its closing line fails} -body {
    chl::pinaccess::read_run [run_file open "pin c A\nap c A 840 1260 Metal1\n"] c
} -returnCodes error -match glob -result {*has no closing line: the run did not finish}

test run-1.3 {a line that cannot be read fails} -body {
    chl::pinaccess::read_run [run_file garbled "pin c A\nap c A 840 x Metal1\nplaced 1 cells\n"] c
} -returnCodes error -match glob -result {*line 2: cannot read 'ap c A 840 x Metal1'}

test run-1.4 {a closing line with another count of cells fails} -body {
    chl::pinaccess::read_run [run_file count "pin c A\nplaced 2 cells\n"] c
} -returnCodes error -match glob -result {*2 cells placed, not 1}

test run-1.5 {a cell with no pin in the output fails} -body {
    chl::pinaccess::read_run [run_file nopin "pin c A\nplaced 2 cells\n"] {c d}
} -returnCodes error -match glob -result {*lists no signal pin of d}

test run-1.6 {a missing output fails} -body {
    chl::pinaccess::read_run [file join $work none.txt] c
} -returnCodes error -match glob -result {grader output * is missing}

test usage-1.1 {the grader without a track script prints its usage and exits 2} -body {
    run_program grade tclsh [file join $root pinaccess grade.tcl] [file join $work usage] chl_dlhq_x1 -lefs $kit_lefs
} -result {2 {usage: grade.tcl FOLDER CELL... -lefs LEFS -tracks TRACKS.tcl [-workers N]}}

test run-1.7 {an openroad run that ends with an error fails the grading} -body {
    chl::pinaccess::grade [file join $work failing] $kit_lefs no_such_cell $tracks 4
} -returnCodes error -match glob -result {openroad failed in * runs, first at *: Error: place.tcl, * no LEF defines no_such_cell}

test signoff-1.1 {pin access under a signoff netlist that lacks a graded cell fails before it reads the table} -setup {
    set ::env(SIGNOFF_NETLIST) [write_text [file join $work cells.spice] \
        ".subckt chl_dlhq_x1 D GATE Q VDD VSS\n.ends\n.SUBCKT chl_icg_x1 CLK GATE GCLK VDD VSS\n.ends\n.subckt chl_detff_x1 D CLK Q VDD VSS\n.ends\n"]
} -body {
    chl::pinaccess::figures_main
} -cleanup {
    unset ::env(SIGNOFF_NETLIST)
} -returnCodes error -result {pin access uses chl_ckmux2_x1, which the signoff netlist does not define}

test table-1.1 {a table with a row cut short fails} -body {
    chl::pinaccess::read_table [write_text [file join $work table.csv] \
        "cell,pin,x_phase,y_phase,orient,access_points,on_track_points,distinct_tracks\nc,A,0,0,N,3,3\n"]
} -returnCodes error -match glob -result {*line 2: cannot read 'c,A,0,0,N,3,3'}

test table-1.2 {a table that misses configurations of a pin fails} -body {
    chl::pinaccess::complete {{c A 0 0 N 3 3 3}} c
} -returnCodes error -result {the table has 1 rows of c A, not 112}

# The D bar of chl_dlhq_x1 runs from 0.515 to 2.035 um. A Via1 is 0.19 um
# and its Metal1 enclosure at a bar's end 0.05 um, so via centres may lie
# from 0.515 + 0.145 = 0.66 to 2.035 - 0.145 = 1.89 um. With the cell at
# x = 0 the Metal2 tracks are the multiples of 0.42 um, and 0.84, 1.26 and
# 1.68 lie in that range: three on-track points on three tracks.
test hand-1.1 {D of chl_dlhq_x1 at the first phase has the three on-track points of the hand count} -body {
    set out [file join $work hand.txt]
    set ::env(PINACCESS_LEFS) [concat $kit_lefs [list [built [file join $root build lef chl_dlhq_x1.lef]]]]
    set ::env(PINACCESS_CELLS) chl_dlhq_x1
    set ::env(PINACCESS_TRACKS) $tracks
    set ::env(PINACCESS_X) 0
    set ::env(PINACCESS_Y) 0
    set ::env(PINACCESS_ORIENT) N
    set ::env(PINACCESS_OUT) $out
    lassign [run_program place openroad -no_init -exit [file join $root pinaccess place.tcl]] status output
    if {$status != 0} {error "openroad failed: $output"}
    set points [dict get [chl::pinaccess::read_run $out chl_dlhq_x1] {chl_dlhq_x1 D}]
    set xs [lsort -integer -unique [lmap point $points {
        lassign $point x
        if {![chl::pinaccess::on_track $x 0 420]} continue
        set x
    }]]
    list $xs [chl::pinaccess::count $points 0 420]
} -result {{840 1260 1680} {3 3 3}}

# The planted faults, each applied to a copy: exactly the pin that the
# patch spoils fails, and every other pin passes.

proc patched_copy {name cell} {
    global root work
    set copy [file join $work $name]
    file delete -force $copy
    file mkdir [file join $copy build]
    foreach folder {common gen tech} {file copy [file join $root $folder] $copy}
    file copy [built [file join $root build spice]] [file join $copy build spice]
    lassign [run_program patch patch -d $copy -p1 -i [file join $root tests faults $name.patch]] status output
    if {$status != 0} {error "the patch did not apply: $output"}
    lassign [run_program build tclsh [file join $copy gen build.tcl] $cell \
        -netlist [file join $copy build spice $cell.spice] -out [file join $copy build]] status output
    if {$status != 0} {error "the patched $cell was not built: $output"}
    return [file join $copy build lef $cell.lef]
}

test fault-1.1 {pin_moved takes A0 of chl_ckmux2_x1 off its pin track and no other pin} -body {
    set moved [patched_copy pin_moved chl_ckmux2_x1]
    set off {}
    foreach cell {chl_dlhq_x1 chl_ckmux2_x1 chl_icg_x1} {
        set lef [expr {$cell eq "chl_ckmux2_x1" ? $moved : [built [file join $root build lef $cell.lef]]}]
        foreach pin [chl::pinaccess::off_track $lef 420] {lappend off "$cell $pin"}
    }
    set off
} -result {{chl_ckmux2_x1 A0}}

test fault-1.2 {pin_single_access leaves Q of chl_dlhq_x1 a single access point and no other pin} -body {
    set short [patched_copy pin_single_access chl_dlhq_x1]
    set rows [chl::pinaccess::grade [file join $work single] [concat $kit_lefs [list $short]] chl_dlhq_x1 $tracks [exec nproc]]
    set others [chl::pinaccess::read_table [built [file join $root build pinaccess table.csv]]]
    set failing {}
    dict for {key least} [chl::pinaccess::by_pin [concat $rows [lsearch -all -inline -not -index 0 $others chl_dlhq_x1]]] {
        if {[lindex $least 0] < 2} {lappend failing "[join $key] [lindex $least 0]"}
    }
    set failing
} -result {{chl_dlhq_x1 Q 1}}

cleanupTests
file delete -force $scratch
