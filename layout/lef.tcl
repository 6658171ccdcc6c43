# ==============================================================================
# lef.tcl  abstract view of a drawn cell, written by Magic
# ==============================================================================
# Runs from the project's root in batch with the kit's Magic set-up (its
# ihp-sg13g2.magicrc), as make lef does:
#   LEF_CELL=core magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/lef.tcl
# Reads build/layout/CELL.gds and writes build/lef/CELL.lef, a CLASS BLOCK
# macro. Its pins are the ports of the cell's schematic (the .subckt line
# of ip/CELL.sp), in that order, each on the metal under its label, with
# its direction and use. A label that is no port (the core's RAMP and CIN
# probes) stays a plain label and its metal goes under the obstructions.
# -hide lays obstructions over the whole of every layer, cut back around
# each pin by the layer's spacing, so that a router reaches the cell at its
# pins alone. Where a pin's wire goes on into the cell, the cut-back leaves
# a sliver of the pin's own net under neither PIN nor OBS; no wire of
# another net can come that close to the pin.

# ------------------------------------------------------------------------------
# Direction and use of each port
# ------------------------------------------------------------------------------
# The channel's ports and the core's; a port missing here stops the run.

array set pin {
    VDDA     {inout   power}
    VDDL     {inout   power}
    VSS      {inout   ground}
    WE       {inout   analog}
    RE       {input   analog}
    CE       {output  analog}
    VRE_SET  {input   analog}
    VWE_SET  {input   analog}
    V1       {input   analog}
    V2       {input   analog}
    IBIAS    {input   analog}
    EN       {input   signal}
    PULSE    {output  signal}
    GATE     {input   analog}
    IBCORE   {input   analog}
    OUT      {output  signal}
}

# ports of the cell's .subckt line, continuation lines joined
proc schematic_ports {path cell} {
    set f [open $path]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]
            && $name eq $cell} {
            set ports {}
            foreach word [regexp -all -inline {\S+} $rest] {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            return $ports
        }
    }
    error "$path: no .subckt $cell"
}

proc abstract {cell} {
    global pin
    set gds    build/layout/$cell.gds
    set spice  ip/$cell.sp
    set lef    build/lef/$cell.lef
    file delete -force $lef
    foreach path [list $gds $spice] {
        if {![file exists $path]} { error "$path is missing" }
    }
    set ports [schematic_ports $spice $cell]
    foreach name $ports {
        if {![info exists pin($name)]} {
            error "port $name of $cell has no direction and use in layout/lef.tcl"
        }
    }

    # IHP's PCells keep their own layers
    gds readonly true
    gds read $gds
    if {[cellname list exists $cell] eq "0"} { error "$gds has no cell $cell" }
    load $cell
    select top cell
    property LEFclass BLOCK

    # labels that are no ports of the schematic; labels of one text share
    # an index, and each remove takes one label
    set labelled {}
    set last [port last]
    for {set i [port first]} {$i >= 0 && $i <= $last} {incr i} {
        set name [port $i name -quiet]
        if {$name ne ""} { lappend labelled $name }
    }
    foreach name $labelled {
        if {[lsearch -exact $ports $name] >= 0} continue
        for {set n 0} {[port $name index -quiet] ne ""} {incr n} {
            if {$n == 1000} { error "the labels $name stay ports" }
            port $name remove
        }
    }

    # pins in the schematic's order, numbered past every index in use
    set index $last
    foreach name $ports {
        if {[port $name index -quiet] eq ""} {
            error "port $name has no pin label on metal in $gds"
        }
        lassign $pin($name) direction use
        port $name index [incr index]
        port $name class $direction
        port $name use $use
    }

    file mkdir [file dirname $lef]
    lef write $lef -hide
    if {![file exists $lef]} { error "Magic wrote no $lef" }
    puts "$lef: [llength $ports] pins"
}

if {[catch {abstract $::env(LEF_CELL)} message]} {
    puts stderr "lef.tcl: $message"
    exit 1
}
quit -noprompt
