set layout [dict create]
source $env(CHL_LAYOUT)
set cell [dict get $layout cell]
set width [dict get $layout width]

if {[tech name] ne [dict get $layout kit]} {
    puts stderr "magic loaded technology [tech name], not [dict get $layout kit]"
    quit -noprompt
}
drc off
load $cell -silent
snap internal
units microns

# paint in this order, so that magic makes its transistors and contacts
set order {nwell psd nsd ndiff pdiff poly ndc pdc pc psc nsc m1 m2 via1}
foreach layer $order {
    foreach shape [dict get $layout shapes] {
        lassign $shape name x0 y0 x1 y1
        if {$name ne $layer} continue
        box ${x0}um ${y0}um ${x1}um ${y1}um
        paint $name
    }
}
foreach shape [dict get $layout shapes] {
    if {[lindex $shape 0] ni $order} {error "unknown layer [lindex $shape 0]"}
}

# pins
set index 0
foreach entry [dict get $layout labels] {
    lassign $entry name x0 y0 x1 y1 class use
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c m1
    port make [incr index]
    port class $class
    port use $use
}

# boundary and lef properties
box 0um 0um ${width}um [dict get $layout height]um
property FIXED_BBOX [box values]
property LEFclass CORE
property LEFsite CoreSite
property LEFsymmetry "X Y"

# magic names the cell after a path, so write in the current folder
save $cell
gds write $cell
lef write $cell -hide
quit -noprompt
