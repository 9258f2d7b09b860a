# Piecewise-linear value of a list {t v t v ...} at t, flat outside it.
proc shape_at {points t} {
    set previous_t [lindex $points 0]
    set previous_v [lindex $points 1]
    if {$t <= $previous_t} { return $previous_v }
    foreach {t1 v1} [lrange $points 2 end] {
        if {$t <= $t1} {
            return [expr {$previous_v + ($v1 - $previous_v) * ($t - $previous_t) / ($t1 - $previous_t)}]
        }
        set previous_t $t1
        set previous_v $v1
    }
    return $previous_v
}
