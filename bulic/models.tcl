# ---------------------------------------------------------------------------
# models.tcl : one process section of the kit's model library
# ---------------------------------------------------------------------------

namespace eval bulic::models {
    # sections written by this process, {library section} to path
    variable written [dict create]
}

# ngspice reads every section of a library file when a deck asks for one,
# with all that each section includes, so a deck loads one section copied
# into a file of its own instead. The section's includes are made absolute
# to the kit's files, so a kit updated in place is still what runs.
proc bulic::models::section_text {library section} {
    if {![regexp {^[A-Za-z0-9_]+$} $section]} {
        bulic::fail "model section '$section' is not a plain word"
    }
    if {![file isfile $library]} {
        bulic::fail "model library $library does not exist"
    }
    set channel [open $library r]
    set lines [split [read $channel] \n]
    close $channel

    set folder [file dirname [file normalize $library]]
    set body {}
    set inside 0
    set closed 0
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $section} {
                set inside 1
            }
            continue
        }
        if {$keyword eq ".endl"} {
            set closed 1
            break
        }
        if {$keyword eq ".lib"} {
            bulic::fail "$library line $number: section $section calls .lib, which is not copied"
        }
        if {$keyword eq ".include"} {
            set path [Included $library $number $line]
            set line ".include \"[file normalize [file join $folder $path]]\""
        }
        lappend body $line
    }
    if {!$inside} {
        bulic::fail "$library has no section $section"
    }
    if {!$closed} {
        bulic::fail "$library: section $section has no .endl"
    }
    return [join [list "* Section $section of $library, its includes made absolute." \
        "* Written by the bench for every deck to load, never edited." {*}$body] \n]\n
}

# Path named by an .include line, quoted or not, with no space in it
proc bulic::models::Included {library number line} {
    if {![regexp -nocase {^\s*\.include\s+(?:"([^"\s]+)"|([^"\s]+))\s*$} $line -> quoted bare]} {
        bulic::fail "$library line $number: include not understood: [string trim $line]"
    }
    return [expr {$quoted ne "" ? $quoted : $bare}]
}

# The name holds a digest of the library's path, so two libraries with
# sections of one name never share a file, and every copy of the checkout
# gives the same name for the kit's library
proc bulic::models::path {library section} {
    set digest [string range [bulic::ngspice::sha256 [file normalize $library]] 0 7]
    return [bulic::ngspice::build_dir models [file tail $library].$digest.$section.spice]
}

# Writes the section file once per process. Two builds of one checkout run
# side by side and ngspice stops on a short file, so each writes to a name
# of its own and renames it into place.
proc bulic::models::write {library section} {
    variable written
    set key [list [file normalize $library] $section]
    if {[dict exists $written $key]} {
        return [dict get $written $key]
    }
    set text [section_text $library $section]
    set target [path $library $section]
    set temporary $target.[pid].tmp
    bulic::signals::unfinished $temporary
    try {
        file mkdir [file dirname $target]
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
        file rename -force -- $temporary $target
    } on error message {
        catch {close $channel}
        catch {file delete -- $temporary}
        bulic::fail "model section $target not written: $message"
    } finally {
        bulic::signals::finished $temporary
    }
    dict set written $key $target
    return $target
}

# The path a deck names, relative to the run folder in which ngspice runs,
# so that a deck's text and its cache key do not hold the checkout's path
proc bulic::models::deck_path {library section} {
    set target [write $library $section]
    return [Relative [bulic::ngspice::run_folder w0] $target]
}

proc bulic::models::Relative {from to} {
    set from [file split [file normalize $from]]
    set to [file split [file normalize $to]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to]
            && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    return [join [concat $parts [lrange $to $common end]] /]
}
