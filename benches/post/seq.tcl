# Sequencer passes and the hold leakage of each pass.
# A pass counts when its hold phase has the channel in that pass's mode:
# pass 1 bootstrapped (guards on, S3 on, S4 off), pass 2 rails-tied (guards off, S4 on, S3 off).
source [file join [file dirname [info script]] wave.tcl]

wave::guard {
    set data [wave::read [file join [wave::run_dir] seq.dat]]
    set t [wave::column $data time]
    set vdd [lindex [wave::column $data v(vdd)] end]
    set half [expr {$vdd / 2}]
    # each hold runs from a falling edge of track to the next rising edge, or to the
    # end of the record for the last one, after which the sequencer rests in hold
    set track [wave::column $data v(track)]
    set rises [wave::crossings $t $track $half rise]
    set holds {}
    foreach t0 [wave::crossings $t $track $half fall] {
        set t1 [lindex $t end]
        foreach r $rises {
            if {$r > $t0} {
                set t1 $r
                break
            }
        }
        lappend holds [list $t0 $t1]
    }

    set passes 0
    set leaks {}
    foreach phase $holds {
        lassign $phase t0 t1
        if {$t1 - $t0 < 2e-6} {
            continue
        }
        set ts [expr {$t1 - 0.2e-6}]
        set pass [expr {[wave::at $t [wave::column $data v(pass)] $ts] > $half}]
        set bon [expr {[wave::at $t [wave::column $data bon] $ts] > $half}]
        set s3 [expr {[wave::at $t [wave::column $data s3] $ts] > $half}]
        set s4 [expr {[wave::at $t [wave::column $data s4] $ts] > $half}]
        set expect [expr {$pass ? "0 0 1" : "1 1 0"}]
        if {"$bon $s3 $s4" ne $expect} {
            puts "hold phase at [format %.2f [expr {1e6 * $t0}]] us, pass [expr {$pass + 1}]: mode $bon $s3 $s4, expected $expect"
            continue
        }
        # the forcing source's current is what the hold node draws, positive into the source
        set leak [wave::mean $t [wave::column $data leak] [expr {$t1 - 1.2e-6}] $ts]
        dict set leaks $pass $leak
        incr passes
    }
    if {[lindex [wave::column $data v(done)] end] < $half} {
        puts "done is low at the end"
        set passes [expr {min($passes, 1)}]
    }
    wave::figure passes $passes
    if {![dict exists $leaks 0] || ![dict exists $leaks 1]} {
        error "no hold leakage for both passes"
    }
    set on [dict get $leaks 0]
    set off [dict get $leaks 1]
    wave::figure leak_on_pa [expr {1e12 * $on}]
    wave::figure leak_off_pa [expr {1e12 * $off}]
    if {$on == 0} {
        error "bootstrapped hold leakage is exactly zero"
    }
    wave::figure leak_ratio [expr {abs($off) / abs($on)}]
}
