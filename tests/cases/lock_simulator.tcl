# stands in for ngspice in pipe mode: each meas prints the value given for its name
# on the command line (name=value ...), or nothing for a name not given, and a print
# prints the value given as print
set values {}
foreach pair $argv {
    lassign [split $pair =] name value
    dict set values $name $value
}
fconfigure stdout -buffering line
while {[gets stdin line] >= 0} {
    if {[regexp {^echo (.*)$} $line -> text]} {
        puts $text
    } elseif {[regexp {^meas tran (\w+) } $line -> name] && [dict exists $values $name]} {
        puts "$name              =  [dict get $values $name]"
    } elseif {[string match print* $line] && [dict exists $values print]} {
        puts "@vclock\[pulse\] = ( [dict get $values print] )"
    } elseif {$line eq "quit"} {
        break
    }
}
