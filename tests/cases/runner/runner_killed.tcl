# A test file for the runner's tests: a pass, then the file's tclsh is killed; the pass is
# printed before it and not counted.
test::record runner_killed_before 1
exec kill -KILL [pid]
test::record runner_killed_after 1
