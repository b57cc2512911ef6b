# Test expectations

# Expect a call to run without error
proc accepts {name call} {
    if {[catch {uplevel #0 $call} message]} {
        puts "fail $name: $message"
    } else {
        puts "pass $name"
    }
}

# Expect a call to fail with a message that holds some words
proc refuses {name words call} {
    if {![catch {uplevel #0 $call} message]} {
        puts "fail $name: accepted $call"
    } elseif {[string first $words $message] < 0} {
        puts "fail $name: the message lacks \"$words\": $message"
    } else {
        puts "pass $name"
    }
}

# Report a condition
proc check {name condition detail} {
    if {$condition} {
        puts "pass $name: $detail"
    } else {
        puts "fail $name: $detail"
    }
}
