# ----------------------------------------------------------------------
# broken.test         sample suite that stops with an error
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

test broken-1 {sum} -body {
    expr {3 + 3}
} -result 6

error "broken.test stops here"

test broken-2 {never reached} -body {
    expr {3 + 3}
} -result 6

cleanupTests
