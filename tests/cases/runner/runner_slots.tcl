# test slots: 3
# A test file for the runner's tests: it asks for three slots and names the count it got.
test::record runner_slots_$test::slots 1
