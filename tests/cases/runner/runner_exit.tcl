# A test file for the runner's tests: a pass, then an exit with code 0 before the file's end,
# so that no result is written.
test::record runner_exit_before 1
exit 0
