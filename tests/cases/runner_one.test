# ------------------------------------------------------------------------
# runner_one.test                   one passing test for the runner's cases
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test one {the jobs the runner hands over} -body {
    expr {$::testJobs >= 1}
} -result 1

cleanupTests
