# Bench figure reader

# Return the value printed as "name = number" in simulator output. A missing
# name, a value that is not a finite number, or two different values fail.
proc figure {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string tolower $name]\\s*=\\s*(\\S+)" [string tolower $line] -> value]} {
            lappend values $value
        }
    }
    if {![llength $values]} {
        error "no figure $name in the output"
    }
    if {[llength [lsort -unique $values]] > 1} {
        error "figure $name printed with different values: [join $values {, }]"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "figure $name is not a number: $value"
    }
    return [expr {double($value)}]
}
