namespace eval star_mesh {}

# Star-mesh elimination of every node of the array named by adjacencyName that is not a key of
# the dict kept, fewest neighbours first, in place. Each entry of the array is a dict of
# neighbour and conductance. Conductances stay positive, so no pivoting is needed. Where
# weightName names a dict of node weights, an eliminated node hands its weight to its
# neighbours in proportion to their conductances.
proc star_mesh::eliminate {adjacencyName kept {weightName ""}} {
    upvar 1 $adjacencyName adjacent
    if {$weightName ne ""} {
        upvar 1 $weightName weight
    }

    # degree buckets
    set remaining 0
    foreach node [array names adjacent] {
        if {[dict exists $kept $node]} continue
        set d [dict size $adjacent($node)]
        set degree($node) $d
        dict set bucket($d) $node {}
        incr remaining
    }

    # A neighbour loses one edge and gains the fill, so the least degree falls by at most one.
    set low 0
    while {$remaining > 0} {
        while {![info exists bucket($low)] || [dict size $bucket($low)] == 0} {
            incr low
        }
        dict for {node -} $bucket($low) break
        dict unset bucket($low) $node
        unset degree($node)
        incr remaining -1
        set neighbours $adjacent($node)
        unset adjacent($node)

        set keys [dict keys $neighbours]
        set values [dict values $neighbours]
        set total 0.0
        foreach g $values {
            set total [expr {$total + $g}]
        }
        foreach n $keys {
            dict unset adjacent($n) $node
        }
        if {$weightName ne ""} {
            set share [dict get $weight $node]
            dict unset weight $node
            foreach n $keys g $values {
                dict set weight $n [expr {[dict get $weight $n] + $share * $g / $total}]
            }
        }
        set count [llength $keys]
        for {set i 0} {$i < $count - 1} {incr i} {
            set a [lindex $keys $i]
            set part [expr {[lindex $values $i] / $total}]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set b [lindex $keys $j]
                set g [expr {$part * [lindex $values $j]}]
                if {[dict exists $adjacent($a) $b]} {
                    set g [expr {$g + [dict get $adjacent($a) $b]}]
                }
                dict set adjacent($a) $b $g
                dict set adjacent($b) $a $g
            }
        }
        foreach n $keys {
            if {![info exists degree($n)]} continue
            set d [dict size $adjacent($n)]
            if {$d != $degree($n)} {
                dict unset bucket($degree($n)) $n
                dict set bucket($d) $n {}
                set degree($n) $d
            }
        }
        if {$low > 0} {
            incr low -1
        }
    }
}
