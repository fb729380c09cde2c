package require tcltest 2.5
namespace import ::tcltest::*

test one {a case that passes} -body {return 1} -result 1

cleanupTests
exit 1
