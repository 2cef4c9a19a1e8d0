#!/usr/bin/env tclsh
# Junction and rating probes of a deck
#
# Usage: tclsh scripts/probes.tcl DECK PREFIX
# Probes every device under the deck's instance xdut. Writes PREFIX.spice (save lines),
# PREFIX.measure.spice (control lines) and PREFIX.tsv (the deck's extra windows, then one check a line).

namespace eval probes {
    variable ratings {
        lv     {gate 1.98 ds 1.98 reverse 5.5 forward 0.25}
        hv     {gate 5.5 ds 10.5 reverse 10.5 forward 0.25}
        native {gate 5.5 ds 5.5 reverse 5.5 forward 0.25}
        mim    {across 5.0}
        diode  {forward 0.25}
        cell   {supply 1.98}
    }
}

# Read a SPICE file and the files it includes, continuation lines joined
proc probes::read_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    set control 0
    foreach raw [split $text "\n"] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase {^\.control\M} $line]} { set control 1 }
        if {[regexp -nocase {^\.endc\M} $line]} { set control 0 }
        regsub {\s+(\$|;).*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "$path: continuation line with nothing before it" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        if {!$control && [regexp -nocase {^\.inc\w*\s+['"]?([^'"\s]+)} $line -> name]} {
            set name [string map [list \$ROOT [file dirname [file dirname [file normalize [info script]]]]] $name]
            if {[file pathtype $name] eq "relative"} {
                set name [file join [file dirname $path] $name]
            }
            if {[string match "*/libs.ref/*" $name] || [string match "*/libs.tech/*" $name]} continue
            if {![file exists $name]} { error "$path: included file $name is missing" }
            lappend lines {*}[read_lines $name]
            continue
        }
        lappend lines [string tolower $line]
    }
    return $lines
}

# Split lines into the top level and subcircuits
proc probes::parse {lines} {
    set subckts [dict create]
    set top {}
    set inside ""
    set control 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".control"} { set control 1; continue }
        if {$first eq ".endc"} { set control 0; continue }
        if {$control} continue
        if {$first eq ".subckt"} {
            set inside [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || $word eq "params:"} break
                lappend ports $word
            }
            dict set subckts $inside [dict create ports $ports elements {}]
            continue
        }
        if {$first eq ".ends"} { set inside ""; continue }
        if {[string index $first 0] ne "x"} continue
        if {$inside eq ""} {
            lappend top $words
        } else {
            dict with subckts $inside { lappend elements $words }
        }
    }
    return [list $top $subckts]
}

# The nodes and model of an instance line
proc probes::split_instance {words} {
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0 || $word eq "params:"} break
        lappend nodes $word
    }
    return [list [lrange $nodes 0 end-1] [lindex $nodes end]]
}

proc probes::device_class {model} {
    switch -glob -- $model {
        sky130_fd_pr__nfet_01v8* - sky130_fd_pr__pfet_01v8* { return lv }
        sky130_fd_pr__?fet_g5v0d10v5 { return hv }
        sky130_fd_pr__nfet_05v0_nvt { return native }
        sky130_fd_pr__cap_mim_m3_* { return mim }
        sky130_fd_pr__*diode* { return diode }
        sky130_fd_pr__res_* { return resistor }
        sky130_fd_sc_hd__* { return cell }
        sky130_fd_pr__* { error "no rating for the kit device $model" }
    }
    return ""
}

# Ports of the kit's standard cells
proc probes::cell_ports {model} {
    variable cell_ports
    if {![info exists cell_ports]} {
        set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
        set handle [open $path]
        foreach line [split [read $handle] "\n"] {
            if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
                dict set cell_ports [string tolower $name] [string tolower $rest]
            }
        }
        close $handle
    }
    if {![dict exists $cell_ports $model]} { error "the kit has no cell $model" }
    return [dict get $cell_ports $model]
}

# Flatten into leaf devices: {path class model nodes terminal-names}
proc probes::flatten {elements subckts prefix map} {
    set devices {}
    foreach words $elements {
        lassign [split_instance $words] nodes model
        set path [expr {$prefix eq "" ? [lindex $words 0] : "$prefix.[lindex $words 0]"}]
        set names {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend names [dict get $map $node]
            } elseif {$node in {0 gnd}} {
                lappend names 0
            } elseif {$prefix eq ""} {
                lappend names $node
            } else {
                lappend names "$prefix.$node"
            }
        }
        set class [device_class $model]
        if {$class eq "resistor"} continue
        if {$class eq "cell"} {
            lappend devices [list $path $class $model $names [cell_ports $model]]
        } elseif {$class ne ""} {
            lappend devices [list $path $class $model $names {}]
        } elseif {[dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $names]} {
                error "$path: $model takes [llength $ports] nodes, given [llength $names]"
            }
            set inner [dict create]
            foreach port $ports name $names { dict set inner $port $name }
            lappend devices {*}[flatten [dict get $subckts $model elements] $subckts $path $inner]
        } else {
            error "$path: no subcircuit $model"
        }
    }
    return $devices
}

# Checks of one device: {name kind limit {{high low} ...}}
proc probes::checks {device} {
    variable ratings
    lassign $device path class model nodes terminals
    set rating [dict get $ratings $class]
    set checks {}
    switch -- $class {
        lv - hv - native {
            lassign $nodes d g s b
            set gate [dict get $rating gate]
            foreach {tag other} [list gs $s gd $d gb $b] {
                lappend checks [list "$path:$tag" gate $gate [list [list $g $other] [list $other $g]]]
            }
            lappend checks [list "$path:ds" ds [dict get $rating ds] [list [list $d $s] [list $s $d]]]
            set p [string match sky130_fd_pr__pfet* $model]
            foreach {tag node} [list d $d s $s] {
                set up [expr {$p ? [list $b $node] : [list $node $b]}]
                set down [expr {$p ? [list $node $b] : [list $b $node]}]
                lappend checks [list "$path:${tag}b" reverse [dict get $rating reverse] [list $up]]
                set kind [expr {$p ? "pforward" : "forward"}]
                lappend checks [list "$path:${tag}b" $kind [dict get $rating forward] [list $down]]
            }
        }
        mim {
            lassign $nodes top bottom
            lappend checks [list "$path:across" across [dict get $rating across] [list [list $top $bottom] [list $bottom $top]]]
        }
        diode {
            lassign $nodes anode cathode
            lappend checks [list "$path:ac" forward [dict get $rating forward] [list [list $anode $cathode]]]
        }
        cell {
            set pins [dict create]
            foreach terminal $terminals node $nodes { dict set pins $terminal $node }
            set high [dict get $pins vpwr]
            set low [dict get $pins vgnd]
            set limit [dict get $rating supply]
            lappend checks [list "$path:vpwr" supply $limit [list [list $high $low]]]
            dict for {terminal node} $pins {
                if {$terminal in {vpwr vgnd vpb vnb}} continue
                lappend checks [list "$path:$terminal" supply $limit [list [list $node $low] [list $high $node]]]
            }
        }
    }
    return $checks
}

proc probes::vector {node} {
    return [expr {$node eq "0" ? "0" : "v($node)"}]
}

# Extra windows that the deck's control block defines as NAME_window vectors
proc probes::windows {lines} {
    set names {}
    set control 0
    foreach line $lines {
        if {[regexp {^\.control\M} $line]} { set control 1; continue }
        if {[regexp {^\.endc\M} $line]} { set control 0; continue }
        if {$control && [regexp {^let\s+([a-z]\w*)_window\s*=} $line -> name]
                && $name ne "probe" && $name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# Write the control lines and the table of checks
proc probes::write {deck prefix} {
    set lines [read_lines $deck]
    set windows [windows $lines]
    lassign [parse $lines] top subckts
    set top [lsearch -all -inline -index 0 $top xdut]
    set devices [flatten $top $subckts "" [dict create]]
    if {![llength $devices]} { error "$deck: no devices found" }
    set pairs [dict create]
    set forward [dict create]
    set rows {}
    foreach device $devices {
        foreach check [checks $device] {
            lassign $check name kind limit differences
            set ids {}
            foreach difference $differences {
                if {![dict exists $pairs $difference]} {
                    dict set pairs $difference "probe[dict size $pairs]"
                }
                lappend ids [dict get $pairs $difference]
                if {$kind eq "pforward"} { dict set forward $difference [dict get $pairs $difference] }
            }
            lappend rows [join [list $name $kind $limit [join $ids ,]] "\t"]
        }
    }
    set nodes [dict create]
    dict for {difference id} $pairs {
        foreach node $difference { if {$node ne "0"} { dict set nodes $node 1 } }
    }

    set handle [open $prefix.spice w]
    puts $handle "* generated by scripts/probes.tcl from [file tail $deck], do not edit"
    puts $handle "* save list: [dict size $nodes] nodes, [dict size $pairs] differences"
    foreach chunk [chunks [lmap node [dict keys $nodes] { vector $node }] 12] {
        puts $handle "save $chunk"
    }
    set handle2 [open $prefix.tsv w]
    puts $handle2 "# generated by scripts/probes.tcl from [file tail $deck], do not edit"
    foreach window $windows { puts $handle2 "window\t$window" }
    puts $handle2 [join $rows "\n"]
    close $handle2
    close $handle
    set handle [open $prefix.measure.spice w]
    puts $handle "* generated by scripts/probes.tcl from [file tail $deck], do not edit"
    puts $handle "* every difference counts only where the deck's probe_window vector is 1"
    dict for {difference id} $pairs {
        lassign $difference high low
        puts $handle "let $id = vecmax([vector $high]-[vector $low]-100*(1-probe_window))"
    }
    foreach chunk [chunks [dict values $pairs] 40] {
        puts $handle "print $chunk >> probes.txt"
    }

    # Peaks of the pFET forward differences under the extra windows
    # Each window also writes how long it was open, so that an empty window fails in the script
    # and does not pass as a peak 100 V below the real one.
    foreach window $windows {
        puts $handle "* pFET forward differences where the deck's ${window}_window vector is 1"
        puts $handle "let ${window}_open_us = 1e6*vecmax(integ(${window}_window))"
        dict for {difference id} $forward {
            lassign $difference high low
            puts $handle "let ${window}_$id = vecmax([vector $high]-[vector $low]-100*(1-${window}_window))"
        }
        set names [list ${window}_open_us]
        foreach id [dict values $forward] { lappend names ${window}_$id }
        foreach chunk [chunks $names 40] {
            puts $handle "print $chunk >> probes.txt"
        }
    }
    close $handle
    set summary "[llength $devices] devices, [llength $rows] checks, [dict size $pairs] differences"
    if {[llength $windows]} {
        append summary ", [dict size $forward] pFET forward differences under [join $windows { and }]"
    }
    puts "probes: $summary"
}

# MOS instances of the netlists that no check in the table names
proc probes::missing {table files} {
    set handle [open $table]
    set named [dict create]
    foreach line [split [read $handle] "\n"] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set path [lindex [split [lindex [split $line "\t"] 0] :] 0]
        dict set named [lindex [split $path .] end] 1
    }
    close $handle
    set missing {}
    foreach file $files {
        set handle [open $file]
        foreach line [split [read $handle] "\n"] {
            if {[regexp -nocase {^(x\S+)\s.*\ssky130_fd_pr__[np]fet_\S+} $line -> name]
                    && ![dict exists $named [string tolower $name]]} {
                lappend missing "[file tail $file]:[string tolower $name]"
            }
        }
        close $handle
    }
    return $missing
}

proc probes::chunks {items size} {
    set result {}
    for {set i 0} {$i < [llength $items]} {incr i $size} {
        lappend result [join [lrange $items $i [expr {$i + $size - 1}]] " "]
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/probes.tcl DECK PREFIX"
        exit 2
    }
    if {[catch {probes::write {*}$argv} message]} {
        puts stderr "probes: $message"
        exit 1
    }
}
