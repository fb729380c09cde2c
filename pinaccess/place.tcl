# settings from grade.tcl
foreach name {PINACCESS_LEFS PINACCESS_CELLS PINACCESS_TRACKS PINACCESS_X PINACCESS_Y PINACCESS_ORIENT PINACCESS_OUT} {
    if {![info exists ::env($name)]} {error "$name is not set"}
}
foreach lef $::env(PINACCESS_LEFS) {read_lef $lef}

# libraries and site
set db [ord::get_db]
set tech [$db getTech]
set site NULL
foreach lib [$db getLibs] {
    set found [$lib findSite CoreSite]
    if {$found ne "NULL"} {set site $found}
}
if {$site eq "NULL"} {error "no library defines CoreSite"}
set site_width [$site getWidth]
set row_height [$site getHeight]

# Cells stand 20.16 um apart, a whole number of Metal2 track periods
# (3.36 um), so every cell of the row sees the same phase.
set pitch 20160
set cells $::env(PINACCESS_CELLS)
set x [expr {$::env(PINACCESS_X) * $site_width}]
set y [expr {$::env(PINACCESS_Y) * $row_height}]
set orient [dict get {N R0 FS MX} $::env(PINACCESS_ORIENT)]
set sites [expr {([llength $cells] * $pitch + $x) / $site_width + 1}]

# one row of cells
set chip [odb::dbChip_create $db $tech]
set block [odb::dbBlock_create $chip pinaccess]
$block setDieArea [odb::Rect die 0 0 [expr {$sites * $site_width + $pitch}] [expr {$y + 2 * $row_height}]]
odb::dbRow_create $block row $site 0 $y $orient HORIZONTAL $sites $site_width

set placed {}
set k 0
foreach cell $cells {
    set master [$db findMaster $cell]
    if {$master eq "NULL"} {error "no LEF defines $cell"}
    set inst [odb::dbInst_create $block $master u$k]
    $inst setOrient $orient
    $inst setLocation [expr {$k * $pitch + $x}] $y
    $inst setPlacementStatus PLACED
    # pin_access finds access points for connected pins only, so each signal
    # pin gets a net of its own.
    foreach iterm [$inst getITerms] {
        set mterm [$iterm getMTerm]
        if {[$mterm getSigType] in {POWER GROUND}} continue
        $iterm connect [odb::dbNet_create $block n${k}_[$mterm getName]]
    }
    dict set placed $cell $inst
    incr k
}

source $::env(PINACCESS_TRACKS)
pin_access

# Access points come in the placed cell's frame, from its lower left, so
# the cell's position is added.
set out [open $::env(PINACCESS_OUT) w]
dict for {cell inst} $placed {
    foreach iterm [$inst getITerms] {
        set mterm [$iterm getMTerm]
        if {[$mterm getSigType] in {POWER GROUND}} continue
        puts $out "pin $cell [$mterm getName]"
    }
}
foreach ap [$block getAccessPoints] {
    set mterm [[$ap getMPin] getMTerm]
    set cell [[$mterm getMaster] getName]
    if {![dict exists $placed $cell] || [$mterm getSigType] in {POWER GROUND}} continue
    set box [[dict get $placed $cell] getBBox]
    lassign [$ap getPoint] px py
    puts $out "ap $cell [$mterm getName] [expr {[$box xMin] + $px}] [expr {[$box yMin] + $py}] [[$ap getLayer] getName]"
}
puts $out "placed [llength $cells] cells"
close $out
