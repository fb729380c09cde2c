source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set template [file join $root tech row_template.tcl]
set psd_band [file join $root gen psd_band.py]

set scratch [scratch_folder psd]

source $template

# test cell, 4 sites wide, with one pSD box reaching into the pmos band
write_text [file join $scratch make_cell.py] {
import sys
import klayout.db as db

path, cell_name, with_boundary = sys.argv[1:]
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(cell_name)
if with_boundary == "1":
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 1920, 3780))
cell.shapes(layout.layer(14, 0)).insert(db.Box(300, 1500, 900, 1900))
layout.write(path)
}

# pSD polygon count, xor area against the expected boxes, and pSD extent
write_text [file join $scratch check_psd.py] {
import sys
import klayout.db as db

path, cell_name, *boxes = sys.argv[1:]
layout = db.Layout()
layout.read(path)
cell = layout.cell(cell_name)
psd = db.Region(cell.shapes(layout.layer(14, 0)))
expected = db.Region()
for box in boxes:
    expected.insert(db.Box(*(int(value) for value in box.split(","))))
print(psd.count(), (psd ^ expected).area(), psd.bbox())
}

proc run_python {script args} {
    exec [python] [file join $::scratch $script] {*}$args 2>@1
}

proc make_cell {path cell with_boundary} {
    run_python make_cell.py $path $cell $with_boundary
    return $path
}

proc run_psd_band {in out cell template} {
    run_program klayout klayout -b -r $::psd_band -rd in=$in -rd out=$out -rd cell=$cell -rd template=$template 2>@1
}

proc nm {um} {
    expr {round($um * 1000)}
}

# a fresh output folder per case, so a leftover temporary file shows up too
proc out_folder {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc folder_files {folder} {
    lsort [lsearch -all -inline -not -regexp [glob -nocomplain -tails -directory $folder * .*] {^\.\.?$}]
}

proc garbled_template {} {
    edited_template $::template psd_top abc [file join $::scratch row_template_abc.tcl]
}

set left [expr {-[nm $::row::psd_overhang]}]
set right [expr {1920 + [nm $::row::psd_overhang]}]
set expected_boxes [list \
    "$left,[nm $::row::subtap_psd_bottom],$right,[nm $::row::subtap_psd_top]" \
    "$left,[nm $::row::psd_bottom],$right,[nm $::row::psd_top]" \
    300,1500,900,1900]
set expected_extent "($left,[nm $::row::subtap_psd_bottom];$right,[nm $::row::psd_top])"

# good run
test psd-1.1 {bands cover the cell and merge with the existing pSD} -body {
    set in [make_cell [file join $scratch good.gds] band_cell 1]
    set folder [out_folder good]
    set out [file join $folder out.gds]
    lassign [run_psd_band $in $out band_cell $template] status output
    if {$status} {
        error "psd_band.py failed: $output"
    }
    list [folder_files $folder] [run_python check_psd.py $out band_cell {*}$expected_boxes]
} -result [list out.gds "2 0 $expected_extent"]

# refusals leave no output
test psd-2.1 {a missing input GDS fails} -body {
    set folder [out_folder no_input]
    set out [file join $folder out.gds]
    lassign [run_psd_band [file join $scratch nokit.gds] $out band_cell $template] status output
    list [expr {$status != 0}] [string match {*no such GDS*} $output] [folder_files $folder]
} -result {1 1 {}}

test psd-2.2 {a garbled template fails} -body {
    set in [make_cell [file join $scratch garbled.gds] band_cell 1]
    set folder [out_folder garbled]
    set out [file join $folder out.gds]
    lassign [run_psd_band $in $out band_cell [garbled_template]] status output
    list [expr {$status != 0}] [string match {*psd_top*not a number: abc*} $output] [folder_files $folder]
} -result {1 1 {}}

test psd-2.3 {a GDS without prBoundary fails} -body {
    set in [make_cell [file join $scratch no_boundary.gds] band_cell 0]
    set folder [out_folder no_boundary]
    set out [file join $folder out.gds]
    lassign [run_psd_band $in $out band_cell $template] status output
    list [expr {$status != 0}] [string match {*no prBoundary*} $output] [folder_files $folder]
} -result {1 1 {}}

test psd-2.4 {a missing cell fails} -body {
    set in [make_cell [file join $scratch no_cell.gds] band_cell 1]
    set folder [out_folder no_cell]
    set out [file join $folder out.gds]
    lassign [run_psd_band $in $out nocell $template] status output
    list [expr {$status != 0}] [string match {*no cell nocell*} $output] [folder_files $folder]
} -result {1 1 {}}

file delete -force $scratch
cleanupTests
