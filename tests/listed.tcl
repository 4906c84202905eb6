# Listed misses: a case that fails on the present design is printed and
# recorded instead of failing the suite, and signoff/pending holds its
# row (zantrim:AREA:NAME). A listed case that passes fails, so that its
# row is removed.

proc listed {name} {
    tcltest::customMatch listed:$name [list listed_match $name]
    return listed:$name
}

proc listed_match {name expected actual} {
    if {$expected eq $actual} {
        puts "listed miss $name passes now: remove its row from signoff/pending and its listing"
        return 0
    }
    puts "LISTED MISS $name: result was {$actual}, should have been {$expected}"
    set path [file join $::root build tests listed-misses.txt]
    file mkdir [file dirname $path]
    set channel [open $path a]
    puts $channel $name
    close $channel
    return 1
}
