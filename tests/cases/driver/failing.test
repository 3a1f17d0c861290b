# ----------------------------------------------------------------------
# failing.test        sample suite with one failing test
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

test failing-1 {sum} -body {
    expr {2 + 2}
} -result 4

test failing-2 {sum with the wrong result} -body {
    expr {2 + 2}
} -result 5

cleanupTests
