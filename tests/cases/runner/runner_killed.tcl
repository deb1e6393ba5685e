# A test file for the runner's tests: a pass, then the file's tclsh is killed.
test::record runner_killed_before 1
flush stdout
exec kill -KILL [pid]
test::record runner_killed_after 1
