source [file join [file dirname [info script]] common.tcl]

# BEST CODE
test yield-1.1 {the nearest code is taken, with the codes in rising order} -body {
    squirl::yield::best_code {3 9.6 4 9.95 5 10.3 6 10.7} 10.0
} -result 4

test yield-1.2 {the nearest code is taken, with the codes in falling order} -body {
    squirl::yield::best_code {6 10.7 5 10.3 4 9.95 3 9.6} 10.0
} -result 4

test yield-1.3 {a code just above the target wins over one further below} -body {
    list [squirl::yield::best_code {11 9.93 12 10.04} 10.0] [squirl::yield::best_code {12 10.04 11 9.93} 10.0]
} -result {12 12}

test yield-1.4 {the lower code wins a tie, in either order} -body {
    list [squirl::yield::best_code {7 9.75 8 10.25} 10.0] [squirl::yield::best_code {8 10.25 7 9.75} 10.0]
} -result {7 7}

test yield-1.5 {a code that does not run is passed over} -body {
    squirl::yield::best_code {9 0 10 9.5} 10.0
} -result 10

test yield-1.6 {no code running gives -1} -body {
    squirl::yield::best_code {0 0 1 0 31 0} 10.0
} -result -1

test yield-1.7 {an odd list is an error} -body {
    squirl::yield::best_code {4 9.95 5} 10.0
} -returnCodes error -match glob -result {*odd list*}

test yield-1.8 {a frequency in text is an error} -body {
    squirl::yield::best_code {4 9.95 5 ten} 10.0
} -returnCodes error -match glob -result {*frequency ten of code 5*}

test yield-1.9 {a negative frequency is an error} -body {
    squirl::yield::best_code {4 9.95 5 -10.3} 10.0
} -returnCodes error -match glob -result {*frequency -10.3 of code 5*}

test yield-1.10 {code 32 is an error} -body {
    squirl::yield::best_code {31 9.95 32 10.0} 10.0
} -returnCodes error -match glob -result {*code 32 is not in 0..31*}

test yield-1.11 {a code that is not an integer is an error} -body {
    squirl::yield::best_code {4.5 9.95} 10.0
} -returnCodes error -match glob -result {*code 4.5 is not in 0..31*}

test yield-1.12 {a code given twice is an error} -body {
    squirl::yield::best_code {4 9.95 5 10.3 4 10.0} 10.0
} -returnCodes error -match glob -result {*code 4 given twice*}

test yield-1.13 {an empty list is an error} -body {
    squirl::yield::best_code {} 10.0
} -returnCodes error -match glob -result {*no codes*}

# TOLERANCE
test yield-2.1 {just inside 1% on each side is trimmed} -body {
    list [squirl::yield::trimmed_ok [expr {9.9 + 0.0001}] 10.0 1] [squirl::yield::trimmed_ok [expr {10.1 - 0.0001}] 10.0 1]
} -result {1 1}

test yield-2.2 {just past 1% on each side is not trimmed} -body {
    list [squirl::yield::trimmed_ok [expr {9.9 - 0.0001}] 10.0 1] [squirl::yield::trimmed_ok [expr {10.1 + 0.0001}] 10.0 1]
} -result {0 0}

test yield-2.3 {a frequency in text is an error} -body {
    squirl::yield::trimmed_ok ten 10.0 1
} -returnCodes error -match glob -result {*ten is not a number*}

test yield-2.4 {a missing tolerance is an error} -body {
    squirl::yield::trimmed_ok 9.95 10.0 {}
} -returnCodes error -match glob -result {*is not a number*}

# TALLY
test yield-3.1 {the yield is the fraction of samples trimmed} -body {
    squirl::yield::tally {1 1 0 1}
} -result 0.75

test yield-3.2 {an empty tally is an error} -body {
    squirl::yield::tally {}
} -returnCodes error -match glob -result {*no samples*}

test yield-3.3 {a 2 in a tally is an error} -body {
    squirl::yield::tally {1 2 0}
} -returnCodes error -match glob -result {*outcome 2 is neither 0 nor 1*}

cleanupTests
