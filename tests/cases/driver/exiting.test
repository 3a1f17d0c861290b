# ----------------------------------------------------------------------
# exiting.test        sample suite that calls exit
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

test exiting-1 {sum} -body {
    expr {4 + 4}
} -result 8

exit 0
