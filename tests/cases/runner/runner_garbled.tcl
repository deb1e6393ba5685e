# A test file for the runner's tests: a pass, and a result written in another form.
test::record runner_garbled_ok 1
proc test::write_result {path} {
    set f [open $path w]
    puts $f "passed 1\nfailed\nend 1 1"
    close $f
}
