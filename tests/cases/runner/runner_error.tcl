# A test file for the runner's tests: a pass, then an error that stops the file.
test::record runner_error_before 1
error "stopped on purpose"
test::record runner_error_after 1
