# ---------------------------------------------------------------------------
# bulic.tcl : loads the bench's namespaces
# ---------------------------------------------------------------------------

package require Tcl 8.6

namespace eval bulic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc bulic::root {} {
    variable root
    return $root
}

# Every failure the bench reports is raised with this code, so callers and
# tests can tell a bench error from a Tcl bug.
proc bulic::fail {message} {
    return -code error -errorcode {BULIC} $message
}

# Written beside the target and renamed only when complete, so a reader
# never sees half a file
proc bulic::write {path text} {
    bulic::signals::unfinished $path.tmp
    if {[catch {
        file mkdir [file dirname $path]
        set channel [open $path.tmp w]
        puts -nonewline $channel $text
        close $channel
        file rename -force -- $path.tmp $path
    } message]} {
        catch {close $channel}
        catch {file delete -- $path.tmp}
        bulic::signals::finished $path.tmp
        bulic::fail "$path not written: $message"
    }
    bulic::signals::finished $path.tmp
}

# Text of the file at PATH, or a bench error naming it as WHAT
proc bulic::read {path what} {
    if {[catch {
        set channel [open $path r]
        set text [::read $channel]
        close $channel
    } message]} {
        catch {close $channel}
        bulic::fail "$what $path not read: $message"
    }
    return $text
}

# Short hash of the work tree's HEAD, which generated reports name
proc bulic::commit {} {
    if {[catch {exec git -C [bulic::root] rev-parse --short HEAD} hash]} {
        bulic::fail "git rev-parse --short HEAD failed, so the report cannot name its commit: $hash"
    }
    return [string trim $hash]
}

# The command line of this process as a user would type it, for the
# headers of generated files
proc bulic::invocation {} {
    set script [file tail $::argv0]
    if {$script eq "bulic"} {
        set script bin/bulic
    }
    set words [list $script]
    foreach word $::argv {
        if {$word eq "" || [regexp {[\s"{}]} $word]} {
            set word "\"$word\""
        }
        lappend words $word
    }
    return [join $words " "]
}

# Commit of the work tree, marked when tracked files differ from it. It is
# read once, so a commit made while a build runs is not named by it. The
# figures do not depend on git, so a tree that git cannot read still
# builds, and the header then says that its source is unknown.
proc bulic::provenance {} {
    variable provenance
    if {[info exists provenance]} {
        return $provenance
    }
    if {[catch {bulic::commit} hash]} {
        set provenance "an unknown commit, because git rev-parse failed"
    } elseif {[catch {exec git -C [bulic::root] status --porcelain --untracked-files=no} changes]} {
        set provenance "commit $hash, work tree state unknown because git status failed"
    } elseif {[string trim $changes] ne ""} {
        set provenance "commit $hash with uncommitted changes"
    } else {
        set provenance "commit $hash"
    }
    return $provenance
}

foreach part {kit cells netlist extract decks models ngspice signals measure tables liberty checks unseen map report histograms inputs spef paths} {
    set path [file join [file dirname [info script]] $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset part path

package provide bulic 0.1
