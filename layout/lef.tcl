# ---------------------------------------------------------------------------
# lef.tcl   LEF abstract of a drawn cell, written by Magic
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------- settings
# Run from the project's root as
#   LEF_CELL=jerra magic -dnull -noconsole -rcfile $MAGICRC layout/lef.tcl </dev/null
# LEF_PINS lists every pin as name:use, where use is power, ground, input,
# output or inout.

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set cell [setting LEF_CELL jerra]
set gds  [setting LEF_GDS  build/gds/$cell.gds]
set lef  [setting LEF_OUT  build/lef/$cell.lef]
set pins [setting LEF_PINS "vdd:power vss:ground inp:input inn:input out:output pd:input"]

array set class_of {power bidirectional ground bidirectional input input output output inout bidirectional}
array set use_of   {power power ground ground input signal output signal inout signal}

# Magic goes on to its prompt after a failed command, so every failure
# leaves through here with a non-zero status and no LEF behind it.
proc fail {message} {
    global lef
    puts stderr "lef.tcl: $message"
    catch {file delete -force $lef}
    exit 1
}

proc write_abstract {} {
    global cell gds lef pins class_of use_of

    # inputs
    if {[tech name] ne "ihp-sg13g2"} {
        fail "the ihp-sg13g2 technology is not loaded (give the kit's magicrc with -rcfile)"
    }
    if {![file readable $gds]} {
        fail "cannot read $gds"
    }
    file delete -force $lef
    file mkdir [file dirname $lef]

    set wanted {}
    foreach pin $pins {
        lassign [split $pin :] name use
        if {$name eq "" || ![info exists use_of($use)]} {
            fail "bad pin '$pin' in LEF_PINS (name:power|ground|input|output|inout)"
        }
        lappend wanted $name $use
    }

    # layout
    # Kit PCells keep their own layers only when the GDS is read-only.
    gds readonly true
    gds read $gds
    if {[cellname list exists $cell] eq "0"} {
        fail "no cell $cell in $gds"
    }
    load $cell
    select top cell
    set outline [box values]
    if {[lindex $outline 0] >= [lindex $outline 2] || [lindex $outline 1] >= [lindex $outline 3]} {
        fail "cell $cell in $gds is empty"
    }

    # flat top cell
    # -hide covers the outline only on the layers painted in the top cell
    # itself, and writes the metal of a sub-cell shape by shape, so every
    # instance is first flattened into the top cell.
    for {set level 0} {[cellname list children $cell] ne ""} {incr level} {
        if {$level == 20} {
            fail "cannot flatten the sub-cells of $cell"
        }
        select clear
        box values {*}$outline
        select area
        flatten -doinplace
    }

    # outline
    # A prBoundary in the GDS becomes FIXED_BBOX and sets the size. Without
    # one the size is Magic's own extent, which leaves out the thick-oxide
    # margin, since Magic grows that layer back from its devices.
    set boundary [property FIXED_BBOX]
    if {$boundary eq ""} {
        puts "lef.tcl: no prBoundary in $cell, size taken from Magic's extent $outline"
        set boundary $outline
    }
    property OBS_BBOX $boundary

    # ports from the top cell's labels
    # Every label of a pin's name (two vdd stripes, say) joins its port, and
    # new ports are numbered above those that pin-datatype labels made.
    # findlabel leaves the box where it was when it finds nothing, so the
    # box is parked outside the cell before each search.
    lassign $boundary x0 y0 x1 y1
    set park [list [expr {$x0 - 10}] [expr {$y0 - 10}] [expr {$x0 - 9}] [expr {$y0 - 9}]]
    select top cell
    set index [expr {max([port last], 0) + 1}]
    foreach {name use} $wanted {
        set copies [llength [lsearch -all -exact [findlabel -glob $name] $name]]
        if {$copies == 0} {
            fail "no label $name in the top cell of $cell"
        }
        for {set copy 0} {$copy < $copies} {incr copy} {
            select clear
            box values {*}$park
            set parked [box values]
            findlabel $name $copy
            if {[box values] eq $parked} {
                fail "label $name number $copy cannot be found again"
            }
            if {![port exists]} {
                port make $index
            }
            if {[port name] ne $name} {
                fail "label $name does not become one port (more than one label under it)"
            }
            port class $class_of($use)
            port use   $use_of($use)
        }
        incr index
    }

    # abstract
    # With OBS_BBOX set, -hide covers the whole outline on every layer that
    # the cell uses, and leaves each pin open with its spacing around it.
    select clear
    lef write $lef -hide

    # written pins
    if {![file readable $lef]} {
        fail "Magic wrote no $lef"
    }
    set handle [open $lef]
    set text [read $handle]
    close $handle
    set written [regexp -all -inline -line {^ *PIN (\S+)$} $text]
    set written [lmap {line name} $written {set name}]
    if {[lsort $written] ne [lsort [dict keys $wanted]]} {
        fail "$lef has the pins $written, not [dict keys $wanted]"
    }

    # A label on no metal still gives a port, as a 0.01 um square around
    # the label, so each port needs one metal rectangle of real width.
    foreach {name use} $wanted {
        regexp "\n *PIN $name\n(.*?)\n *END $name\n" $text -> body
        set ports 0
        foreach line [split $body \n] {
            set line [string trim $line]
            regexp {^LAYER (\S+) ;} $line -> layer
            if {$line eq "PORT"} {
                set metal 0
                set layer ""
            } elseif {[regexp {^RECT (\S+) (\S+) (\S+) (\S+) ;} $line -> x0 y0 x1 y1]
                      && [regexp {^(Metal[1-5]|TopMetal[12])$} $layer]
                      && min($x1 - $x0, $y1 - $y0) >= 0.1} {
                set metal 1
            } elseif {$line eq "END"} {
                if {!$metal} {
                    fail "a port of pin $name has no metal in $lef (is its label on metal?)"
                }
                incr ports
            }
        }
        if {$ports == 0} {
            fail "pin $name has no port in $lef"
        }
    }
    puts "lef.tcl: wrote $lef for $cell with pins [dict keys $wanted]"
}

if {[catch write_abstract message]} {
    fail $message
}
exit 0
