# A test file for the runner's tests: a pass and a failure.
test::record runner_fail_ok 1
test::record runner_fail_bad 0 "a failure on purpose"
