# A figure against its limit {min|max bound}: "met", "missed", or "" when
# the figure has no limit. A value that is not a number misses.
proc verdict {value limit} {
    if {$limit eq ""} {
        return ""
    }
    lassign $limit kind bound
    if {![string is double -strict $value]} {
        return "missed"
    }
    if {($kind eq "min" && $value >= $bound) || ($kind eq "max" && $value <= $bound)} {
        return "met"
    }
    return "missed"
}
