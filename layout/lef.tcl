# driverail LEF abstract

set cell driverail
set gds build/gds/$cell.gds
set lef build/lef/$cell.lef

# Ports in the schematic's order, with direction and use
set ports {
    VDD   inout  power
    VSS   inout  ground
    IBIAS input  signal
    INP   input  signal
    INN   input  signal
    OUT   output signal
    EN    input  signal
}

proc fail {message} {
    global lef
    file delete -force $lef $lef.part
    puts stderr "lef: $message"
    exit 1
}

# Magic reports most failures as messages, not Tcl errors, so every step is checked by what it left
proc write_abstract {} {
    global cell gds lef ports

    # Remove the old abstract
    file delete -force $lef $lef.part
    if {![file exists $gds]} {
        error "$gds is missing, run make layout"
    }

    # Read the layout
    puts "lef: reading $gds"
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$gds holds no cell $cell"
    }
    load $cell
    select top cell

    # Collect the labels that Magic made ports
    set found {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        lappend found [port $index name]
    }
    set expected {}
    foreach {name direction use} $ports {
        lappend expected $name
    }
    if {[lsort -unique $found] ne [lsort $expected]} {
        error "$cell has ports [lsort -unique $found], expected [lsort $expected]"
    }

    # Number, direct and type each port
    set number 1
    foreach {name direction use} $ports {
        port $name index $number
        port $name class $direction
        port $name use $use
        incr number
    }

    # Write pins on their labels' metal and hide all other metal under obstructions
    puts "lef: writing $lef"
    file mkdir [file dirname $lef]
    lef write $lef.part -hide
    if {![file exists $lef.part]} {
        error "Magic wrote no $lef.part"
    }

    # Check the abstract before it replaces the old one
    set handle [open $lef.part]
    set text [read $handle]
    close $handle
    if {![string match "*MACRO $cell*CLASS BLOCK*" $text]} {
        error "$lef.part has no block macro $cell"
    }
    foreach name $expected {
        if {![regexp "PIN $name\\s.*END $name\\s" $text]} {
            error "$lef.part has no pin $name"
        }
    }
    if {![string match "*OBS*" $text]} {
        error "$lef.part has no obstruction"
    }
    file rename -force $lef.part $lef
    puts "lef: wrote $lef with pins $expected"
}

if {[catch write_abstract message]} {
    fail $message
}
exit 0
