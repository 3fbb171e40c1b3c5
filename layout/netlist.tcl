# Device sizes come from the cell's netlist, so that each size is written once. Values are in um
# (w, l) or plain numbers (ng, b); cparasitic lines carry no size and are skipped.
proc netlist_read {path} {
    global netlist
    set netlist [dict create]
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} continue
        set params [dict create]
        foreach {- key value} [regexp -all -inline {(\w+)=([0-9.eE+-]+)[a-z]*} $rest] {
            dict set params $key $value
        }
        dict set netlist $name $params
    }
}

# size NAME KEY: the value of KEY on instance XNAME; an instance or key that is missing is an error
proc size {name key} {
    global netlist
    if {![dict exists $netlist $name $key]} {
        error "no $key on X$name in the netlist"
    }
    return [dict get $netlist $name $key]
}

# instances whose names match a glob, in netlist order
proc instances {pattern} {
    global netlist
    return [lsearch -all -inline -glob [dict keys $netlist] $pattern]
}
