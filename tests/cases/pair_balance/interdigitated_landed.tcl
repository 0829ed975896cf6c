# Writes interdigitated_landed.manifest beside this script from the pair that
# the generator of the checkout draws. Run it in Magic with the kit's rc file,
# as tests/run.sh runs the Magic tests.

# Magic carries on after a script error, so any error ends in exit 1 here.
if {[catch {
    set here [file dirname [file normalize [info script]]]
    set root [file dirname [file dirname [file dirname $here]]]
    lappend auto_path [file join $root tiles]
    package require agora

    set params {type nmos w 8 l 1 nf 4 pattern interdigitated rows 1 dummies 1 sensitive 1}
    set agora::outdir [file join $root build test landed.[pid]]
    file delete -force $agora::outdir
    file mkdir $agora::outdir
    set name [agora::pair $params]
    set manifest [agora::read_manifest [file join $agora::outdir $name.manifest]]

    # The note is a key of its own, because a manifest is read as one dict.
    set channel [open [file join $here interdigitated_landed.manifest] w]
    puts $channel [list generated [list by tests/cases/pair_balance/interdigitated_landed.tcl \
        from agora::pair $params]]
    dict for {key value} $manifest {
        puts $channel [list $key $value]
    }
    close $channel
    file delete -force $agora::outdir
} message]} {
    puts stderr "interdigitated_landed.tcl: $message"
    exit 1
}
quit -noprompt
