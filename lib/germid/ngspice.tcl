namespace eval ::germid::ngspice {
    # Lines of an ngspice log that void a run
    variable fatal {(?i)(^|[^a-z])(error|fatal|aborted|could not find|unknown (subckt|model|device|parameter)|no such vector|unable to find|singular matrix|timestep too small)}

    # ngspice prints this note once gmin and source stepping have both failed,
    # and then takes the end of a 10 us transient as the operating point
    variable fallback {Transient op started}
}

# Runs one deck in its own folder with one thread and returns the log's path.
# The folder gets the kit's .spiceinit, and the run gets PDK set to the kit.
proc ::germid::ngspice::run {deck folder {kit ihp-sg13g2}} {
    set spiceinit [::germid::kit::spiceinit $kit]
    if {![file readable $deck]} {
        ::germid::fail $deck "no such deck"
    }
    file mkdir $folder
    file copy -force $spiceinit [file join $folder .spiceinit]
    set name [file tail $deck]
    if {[file normalize $deck] ne [file normalize [file join $folder $name]]} {
        file copy -force $deck [file join $folder $name]
    }
    set log [file join $folder [file rootname $name].log]

    set saved [array get ::env]
    set ::env(PDK) $kit
    set ::env(OMP_NUM_THREADS) 1
    set status [catch {
        exec sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh $folder $name [file tail $log]
    } output]
    array unset ::env
    array set ::env $saved
    if {![file exists $log]} {
        ::germid::fail $deck "ngspice wrote no log: $output"
    }

    check $log
    if {$status} {
        ::germid::fail $log "ngspice ended with an error: [lindex [split [string trim $output] \n] end]"
    }
    return $log
}

# Fails on the first line of a log that voids the run. Only newlines end a
# line, because ngspice's progress report ends its own with a carriage return.
proc ::germid::ngspice::check {log} {
    variable fatal
    variable fallback
    set channel [open $log r]
    fconfigure $channel -translation lf
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[regexp $fatal $line]} {
            close $channel
            ::germid::fail $log:$number [string trim [string map {\r " "} $line]]
        }
        if {[regexp $fallback $line]} {
            close $channel
            ::germid::fail $log:$number "ngspice took its transient op after gmin and source stepping failed"
        }
    }
    close $channel
}
