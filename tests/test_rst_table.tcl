source [file join $root scripts rst_table.tcl]

# Columns as wide as their widest cell, header ruled above and below
set text [rst_table {a "long name"} {{12345 x} {1 yy}}]
set expected [join {
    "=====  ========="
    "a      long name"
    "=====  ========="
    "12345  x"
    "1      yy"
    "=====  ========="
} \n]
check "rst table: widths and rules" [expr {$text eq $expected}] "\n$text"

# Header only, and a header wider than every cell
check "rst table: no rows" [expr {[rst_table {abc} {}] eq "===\nabc\n===\n==="}]
