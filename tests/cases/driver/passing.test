# ----------------------------------------------------------------------
# passing.test        sample suite whose tests all pass
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

test passing-1 {sum} -body {
    expr {1 + 1}
} -result 2

test passing-2 {join} -body {
    join {a b} -
} -result a-b

cleanupTests
