# Input of the runner's own tests: a passing test, then cleanupTests, which
# resets tcltest's counts.
test runner-reset-2 {one equals one} -body {expr {1 == 1}} -result 1
cleanupTests
