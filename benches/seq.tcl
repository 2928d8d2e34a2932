# ==========================================================================================
# seq.tcl  sequencer around the fitted model: trip codes of two V_fb
# ==========================================================================================
# Started by signoff in the project's root, once a corner. The model is fitted afresh from the
# corner's own block runs, then the sequencer runs in Icarus through d_cosim against it, with the
# tester forcing V_fb through the test switch. Any failed run exits with 1.
set root [pwd]
source [file join $root benches model.tcl]

proc cosim_build {dir} {
    set vvp [file join $dir daub_seq_cosim.vvp]
    file delete -force $vvp
    set sources [list [file join $::root tb daub_seq_cosim.sv] [file join $::root rtl daub_seq.sv]]
    if {[catch {exec -ignorestderr iverilog -g2012 -o $vvp {*}$sources} message] || ![file exists $vvp]} {
        error "iverilog failed: $message"
    }
    return $vvp
}

proc run_sequencer {} {
    fit_model
    set dir     $::fitted(dir)
    set corner  $::fitted(corner)
    set vvp [cosim_build $dir]
    set extra ".include $::fitted(wrapper)\n"
    # ngspice lowercases the deck, quoted paths too, so the image is named relative to the run
    # folder, where ngspice is started.
    append extra ".model sequencer d_cosim simulation=\"ivlng\" sim_args=\[\"[file tail $vvp]\"\]\n"
    foreach millivolts {260 420} {
        set params [dict create vforce [expr {$millivolts * 1e-3}]]
        set title "sequencer, V_fb $millivolts mV, $corner"
        set run [fit::run $dir seq$millivolts [deck $title seq $params $extra] code]
        set code [dict get $run code]
        if {$code != round($code) || $code < 0 || $code > 15} {
            error "sequencer at $millivolts mV returned $code, not a code"
        }
        puts "code_$millivolts = [expr {int(round($code))}]"
    }
}

if {[catch run_sequencer message]} {
    puts stderr "seq: $message"
    exit 1
}
