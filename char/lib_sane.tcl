# tclsh char/lib_sane.tcl LIBFILE : every delay and transition table of the Liberty file is physical.
#   every cell_rise, cell_fall, rise_transition and fall_transition value is above 0;
#   along each row (one input slew) a transition never falls as the load grows.
# The re-simulation check reads one arc per cell; this reads every table (an ss view once carried a fall
# transition of -4.2 ns in two corners of a flop's async arc, from a measurement window that missed the edge).
# Prints one line per failing table (at most 10) and exits 1 if any fails.
source [file join [file dirname [file normalize [info script]]] lib_parse.tcl]
proc die {m} { puts "error: $m"; exit 1 }
if {[llength $argv] != 1} { die "usage: lib_sane.tcl LIBFILE" }
set file [lindex $argv 0]
if {[catch {lib_read $file} lib]} { die "$file: $lib" }

set bad {}; set ntab 0
foreach c [lib_groups $lib cell] {
    set cn [lindex [dict get $c args] 0]
    foreach p [lib_groups $c pin] {
        set pn [lindex [dict get $p args] 0]
        foreach t [lib_groups $p timing] {
            set rel [lib_attr $t related_pin]
            foreach tn {cell_rise cell_fall rise_transition fall_transition} {
                foreach g [lib_groups $t $tn] {
                    incr ntab
                    lassign [lib_table $g] i1 i2 vals
                    set where "$cn $rel -> $pn $tn"
                    set r 0
                    foreach row $vals {
                        foreach v $row { if {$v <= 0} { lappend bad "$where: $v ns at slew [lindex $i1 $r] (row $r)"; break } }
                        if {[string match *transition $tn]} {
                            foreach a [lrange $row 0 end-1] b [lrange $row 1 end] {
                                if {$b < $a} { lappend bad "$where: falls from $a to $b ns as the load grows (row $r)"; break }
                            }
                        }
                        incr r
                    }
                }
            }
        }
    }
}
if {![llength $bad]} { puts "PASS [file tail $file]: $ntab delay and transition tables, all positive, transitions rising with load"; exit 0 }
foreach b [lrange $bad 0 9] { puts "FAIL $b" }
puts "[llength $bad] faults in [file tail $file]"
exit 1
