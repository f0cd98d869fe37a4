package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/values.tcl
set cases tests/cases/values

test values-1 {a values file is read row by row} -body {
    read_values $cases/good.csv
} -result {offset -1000.0 offset_abs 1000.0}

test values-2 {a missing values file fails} -body {
    read_values $cases/absent.csv
} -returnCodes error -result {values file tests/cases/values/absent.csv is missing}

test values-3 {a file without the header fails} -body {
    read_values $cases/old_header.csv
} -returnCodes error -match glob -result {* does not start with the values header}

test values-4 {a short line fails} -body {
    read_values $cases/short_line.csv
} -returnCodes error -match glob -result {*: cannot read "offset,tt,-1000.0,uV"}

test values-5 {a value that is not a number fails} -body {
    read_values $cases/nan.csv
} -returnCodes error -match glob -result {*: row offset has the value "nan"}

test values-6 {an empty value fails} -body {
    read_values $cases/empty_value.csv
} -returnCodes error -match glob -result {*: row offset has the value ""}

test values-7 {a row given twice fails} -body {
    read_values $cases/twice.csv
} -returnCodes error -match glob -result {*: row offset is given twice}

test values-8 {a file without rows fails} -body {
    read_values $cases/no_row.csv
} -returnCodes error -match glob -result {* holds no row}

test values-9 {a row that was not written fails} -body {
    value [read_values $cases/good.csv] sigma
} -returnCodes error -result {no value for row sigma}

test values-10 {a quoted place with a comma is one field} -body {
    read_values $cases/quoted.csv
} -result {ratio_sigma 0.0214}

test values-11 {a quote left open fails} -body {
    read_values $cases/open_quote.csv
} -returnCodes error -match glob -result {*: cannot read *}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
