# A test file for the runner's tests: two passes, and a case folder in its run folder.
test::folder own
test::record runner_pass_a 1
test::record runner_pass_b 1
