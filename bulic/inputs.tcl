# ---------------------------------------------------------------------------
# inputs.tcl : command options and build inputs, checked up front
# ---------------------------------------------------------------------------

namespace eval bulic::inputs {}

# ---------------------------------------------------------------------------
# Options
# ---------------------------------------------------------------------------

# Options --NAME VALUE of COMMAND over DEFAULTS. Every value is a list of
# names, except those of the options in WORDS, which take one name or path.
# An empty value, a repeated option or a garbled list fails, because each
# would otherwise widen the command to its default without a word.
proc bulic::inputs::options {command arguments defaults {words {}}} {
    set names [lmap key [dict keys $defaults] {string cat -- $key}]
    set known [join $names {, }]
    if {[llength $names] > 1} {
        set known "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
    }
    set options $defaults
    set given {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        set key [string range $name 2 end]
        if {![string match --* $name] || ![dict exists $defaults $key]} {
            bulic::fail "$command takes $known, not $name"
        }
        if {![llength $arguments] || [lindex $arguments 0] in $names} {
            bulic::fail "$command takes $known, each with a value"
        }
        set arguments [lassign $arguments value]
        if {$key in $given} {
            bulic::fail "$command is given $name twice"
        }
        lappend given $key
        dict set options $key [Value $command $name $value [expr {$key ni $words}]]
    }
    return $options
}

proc bulic::inputs::Value {command name value list} {
    if {!$list} {
        if {[string trim $value] eq ""} {
            bulic::fail "$command needs a value of $name"
        }
        return $value
    }
    if {[catch {lrange $value 0 end} items]} {
        bulic::fail "$command $name '$value' is not a well-formed list"
    }
    if {$items eq {}} {
        bulic::fail "$command needs at least one value of $name"
    }
    foreach item $items {
        if {[string trim $item] eq ""} {
            bulic::fail "$command $name '$value' holds an empty name"
        }
    }
    return $value
}

# Worker count TEXT from SOURCE. Decimal digits only, because Tcl would
# read 010 as octal 8.
proc bulic::inputs::workers {text source} {
    if {![regexp {^[0-9]+$} $text] || [scan $text %d] < 1} {
        bulic::fail "$source '$text' is not a positive decimal worker count"
    }
    return [scan $text %d]
}

# ---------------------------------------------------------------------------
# Libraries of a build
# ---------------------------------------------------------------------------

# Libraries that bulic lib makes or removes for the FILTERS of set
# SET_NAME (as bulic::cells::set_chosen takes them), each a dict of corner,
# variant, out, record, cells and the reason it is left out, with CACHE
# as the session cache. Fails on the first input that would stop the
# build, so that a bad input never costs a library that is already there.
proc bulic::inputs::libraries {set_name filters cache} {
    set libraries {}
    dict for {group entry} [bulic::cells::set_chosen $set_name $filters] {
        foreach corner [dict get $entry corners] {
            foreach variant [dict get $entry variants] {
                set out [bulic::liberty::path $corner $variant]
                lappend libraries [dict create corner $corner variant $variant out $out \
                    record [bulic::liberty::record_path $out] cells [dict get $entry cells] \
                    reason [bulic::cells::left_out_reason $entry $variant $corner]]
            }
        }
    }
    Leftovers $libraries

    set built [lmap library $libraries {
        if {[dict get $library reason] ne ""} continue
        set library
    }]
    if {$built ne {}} {
        Sources $built
        Folders $built $cache
    }
    return $libraries
}

# A folder where a library, a record or one of their .tmp files goes is
# left from something else, and removing it could take its contents.
proc bulic::inputs::Leftovers {libraries} {
    foreach library $libraries {
        set out [dict get $library out]
        set record [dict get $library record]
        foreach path [list $out $out.tmp $record $record.tmp] {
            if {[file exists $path] && ![file isfile $path]} {
                bulic::fail "$path is no file, where bulic lib writes one; remove it and run again"
            }
        }
    }
}

# Kit, cell descriptions, kit headers of every corner and the tools
proc bulic::inputs::Sources {libraries} {
    Kit
    set cells {}
    set extracted {}
    foreach library $libraries {
        lappend cells {*}[dict get $library cells]
        if {[dict get $library variant] eq "extracted"} {
            lappend extracted {*}[dict get $library cells]
        }
    }
    foreach name [lsort -unique $cells] {
        bulic::cells::load $name
    }

    # a shifted corner takes its rails from its cells
    set corners {}
    foreach library $libraries {
        dict set corners [dict get $library corner] [dict get $library cells]
    }
    dict for {corner cells} $corners {
        bulic::tables::corner $corner $cells
    }

    if {$extracted ne {}} {
        bulic::extract::sources [lsort -unique $extracted]
    }
    bulic::ngspice::version
}

# PDK_ROOT and the kit files that every build reads
proc bulic::inputs::Kit {} {
    set kit $bulic::cells::kit
    set root [bulic::kit::Root $kit]
    if {![file isdirectory $::env(PDK_ROOT)]} {
        bulic::fail "PDK_ROOT $::env(PDK_ROOT) is no folder, so kit $kit cannot be found"
    }
    if {![file isdirectory $root]} {
        bulic::fail "PDK_ROOT $::env(PDK_ROOT) holds no [file tail $root], so kit $kit cannot be found"
    }
    foreach what {models spice cdl} {
        bulic::kit::path $kit $what
    }
}

# Folders that the build writes: the cache, the session folders, the
# extracted netlists and the folder of each library
proc bulic::inputs::Folders {libraries cache} {
    set folders [list $cache [bulic::ngspice::build_dir runs] [bulic::ngspice::build_dir failed]]
    foreach library $libraries {
        lappend folders [file dirname [dict get $library out]]
        if {[dict get $library variant] eq "extracted"} {
            lappend folders [bulic::extract::folder]
        }
    }
    foreach folder [lsort -unique $folders] {
        bulic::ngspice::writable $folder
    }
}

# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

# Inputs of bulic lib: the worker count and the libraries of its choices
proc bulic::inputs::lib {set_name filters} {
    bulic::ngspice::jobs
    return [libraries $set_name $filters [bulic::ngspice::cache_root]]
}

# Inputs of bulic budget, which builds every library of SET_NAME with JOBS
# workers into CACHE
proc bulic::inputs::budget {set_name jobs cache} {
    workers $jobs "budget --jobs"
    return [libraries $set_name {group {} corners {} variants {} cells {}} $cache]
}

# Libraries that set SET_NAME builds, narrowed to CORNERS and CELLS, each
# {corner variant path cells} with the cells of its group. A library left
# out by the set is passed over, and one that is not there fails, with the
# files of WHAT beside it (library, record) checked in that order.
proc bulic::inputs::built_libraries {set_name corners cells {what library}} {
    set groups [bulic::cells::set_chosen $set_name [dict create \
        group {} corners $corners variants {} cells $cells]]
    set found {}
    dict for {group chosen} $groups {
        foreach corner_name [dict get $chosen corners] {
            foreach variant [dict get $chosen variants] {
                if {[bulic::cells::left_out_reason $chosen $variant $corner_name] ne ""} {
                    continue
                }
                set path [bulic::liberty::path $corner_name $variant]
                foreach kind $what {
                    set file [expr {$kind eq "record" ? [bulic::liberty::record_path $path] : $path}]
                    if {![file isfile $file]} {
                        bulic::fail "$kind $file does not exist, so $corner_name $variant cannot be checked"
                    }
                }
                lappend found [list $corner_name $variant $path [dict get $chosen cells]]
            }
        }
    }
    return $found
}

# The command line of a check as a report names it: --set unless it is
# the CI sample, then each option of KEYS that was given, in that order
proc bulic::inputs::check_command {check options keys} {
    set command "bin/bulic check $check"
    if {[dict get $options set] ne "ci"} {
        append command " --set [dict get $options set]"
    }
    foreach key $keys {
        if {[dict get $options $key] ne ""} {
            append command " --$key [list [dict get $options $key]]"
        }
    }
    return $command
}
