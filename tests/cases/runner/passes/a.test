# Input of the runner's own tests: one test that passes.
test runner-pass-1 {one equals one} -body {expr {1 == 1}} -result 1
