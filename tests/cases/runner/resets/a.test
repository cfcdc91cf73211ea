# Input of the runner's own tests: a failing test in the first file, whose
# failure the second file's cleanupTests would hide from the totals.
test runner-reset-1 {one equals two} -body {expr {1 == 2}} -result 1
