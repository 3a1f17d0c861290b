# ----------------------------------------------------------------------
# skipped.test        sample suite whose only test is skipped
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

testConstraint absent 0

test skipped-1 {needs a constraint that is off} -constraints absent -body {
    expr {1 + 1}
} -result 3

cleanupTests
