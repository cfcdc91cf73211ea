# Input of the runner's own tests: one test that fails.
test runner-fail-1 {one equals two} -body {expr {1 == 2}} -result 1
