# ---------------------------------------------------------------------------
# netlist.tcl : reads kit subckts and converts CDL for ngspice
# ---------------------------------------------------------------------------

namespace eval bulic::netlist {
    variable kit     sky130_fd_sc_hd
    variable library sky130_fd_pr

    # FET parameters passed through
    # The models set `.option scale=1.0u`, so a bare CDL width such as 0.65
    # is 0.65 um, the same device as the kit SPICE's 650000u, and values are
    # copied as written. Note that sa, sb and sd switch on the models' stress
    # terms, which the kit SPICE leaves off. At 1.8 V this moves the drive
    # current by about -6 % (nfet, w=0.65) and +16 % (pfet_hvt, w=1). The
    # CDL of lpflow_lsbuf_lh_hl_isowell_tap_1 is in extracted form, with ad,
    # as, pd and ps instead.
    variable kept {w l m ad as pd ps nrd nrs sa sb sd}

    # The FET subckts do not declare these. ngspice would ignore them
    # without a warning, so they are dropped.
    variable dropped {topography area perim}

    # SPICE scale suffixes, longest first
    variable suffixes {
        meg  1e6
        mil  25.4e-6
        t    1e12
        g    1e9
        k    1e3
        m    1e-3
        u    1e-6
        n    1e-9
        p    1e-12
        f    1e-15
    }
}

# ===========================================================================
# Kit files
# ===========================================================================

proc bulic::netlist::KitPath {what} {
    variable kit
    return [bulic::kit::path $kit $what]
}

# ===========================================================================
# Reading subckts
# ===========================================================================

# Joins + continuation lines onto the last line that is not a comment and
# drops blank lines.
proc bulic::netlist::Lines {text} {
    set lines {}
    set last  -1
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$last < 0} {
                bulic::fail "continuation line with nothing to continue: $line"
            }
            set body [string trim [string range $line 1 end]]
            lset lines $last [string trimright "[lindex $lines $last] $body"]
            continue
        }
        lappend lines $line
        if {[string index $line 0] ne "*"} {
            set last [expr {[llength $lines] - 1}]
        }
    }
    return $lines
}

proc bulic::netlist::subckt_text {file subckt} {
    if {![file isfile $file] || ![file readable $file]} {
        bulic::fail "netlist $file cannot be read"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    # locate
    set name   [regsub -all {\W} $subckt {\\&}]
    set header "(?mi)^\\.subckt\\s+${name}(?=\\s|\$)"
    set found  [regexp -all -indices -inline $header $text]
    if {[llength $found] == 0} {
        bulic::fail "subckt $subckt not found in [file tail $file]"
    }
    if {[llength $found] > 1} {
        bulic::fail "subckt $subckt is defined [llength $found] times in\
            [file tail $file]"
    }
    set start [lindex $found 0 0]
    if {![regexp -indices -start $start {(?mi)^\.ends\M[^\n]*} $text end]} {
        bulic::fail "subckt $subckt in [file tail $file] has no .ends"
    }

    return [join [Lines [string range $text $start [lindex $end 1]]] \n]
}

proc bulic::netlist::ports {file subckt} {
    set header [lindex [Lines [subckt_text $file $subckt]] 0]
    set ports {}
    foreach token [lrange [regexp -all -inline {\S+} $header] 2 end] {
        if {[string match -nocase params:* $token] || [string match *=* $token]} {
            break
        }
        lappend ports $token
    }
    return $ports
}

# ===========================================================================
# CDL to ngspice
# ===========================================================================

proc bulic::netlist::Model {model} {
    variable library
    if {[string match ${library}__* $model]} {
        return $model
    }
    return ${library}__$model
}

# Splits a device line into name, nodes, model and a key -> value dict.
proc bulic::netlist::Device {line} {
    set tokens [regexp -all -inline {\S+} $line]
    set split  [lsearch -glob $tokens *=*]
    if {$split < 0} {
        set split [llength $tokens]
    }
    if {$split != 6} {
        bulic::fail "device line needs four nodes and a model: $line"
    }
    set params {}
    foreach token [lrange $tokens $split end] {
        if {![regexp {^([^=]+)=([^=]+)$} $token -> key value]} {
            bulic::fail "device parameter $token is not key=value: $line"
        }
        set key [string tolower $key]
        if {[dict exists $params $key]} {
            bulic::fail "device parameter $key is given twice: $line"
        }
        dict set params $key $value
    }
    return [list [lindex $tokens 0] [lrange $tokens 1 4] [lindex $tokens 5] $params]
}

# A SPICE number with an optional scale suffix, in the netlist's own unit.
proc bulic::netlist::Number {text} {
    variable suffixes
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$}
    if {![regexp -nocase $pattern $text -> mantissa suffix]} {
        bulic::fail "$text is not a number"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    foreach {name factor} $suffixes {
        if {[string match $name* $suffix]} {
            return [expr {$mantissa * $factor}]
        }
    }
    bulic::fail "$text has an unknown scale suffix"
}

proc bulic::netlist::cdl_to_ngspice {text} {
    variable kept
    variable dropped

    set lines  {}
    set opened 0
    set closed 0
    foreach line [Lines $text] {
        set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]

        # comments
        if {[string index $line 0] eq "*"} {
            if {![string match -nocase {\*.pininfo*} $line]} {
                lappend lines $line
            }
            continue
        }

        if {$closed} {
            bulic::fail "CDL line after .ends: $line"
        }

        # subckt frame
        if {$word eq ".subckt"} {
            if {$opened} {
                bulic::fail "CDL text holds more than one subckt: $line"
            }
            set opened 1
            lappend lines ".subckt [string trimleft [string range $line 7 end]]"
            continue
        }
        if {!$opened} {
            bulic::fail "CDL line before .subckt: $line"
        }
        if {[string match .ends* $word]} {
            set closed 1
            lappend lines .ends
            continue
        }
        if {[string index $word 0] ne "m"} {
            bulic::fail "CDL line is not converted (only M devices are): $line"
        }

        # M device to X instance of the kit FET subckt
        lassign [Device $line] name nodes model params
        foreach key {w l} {
            if {![dict exists $params $key]} {
                bulic::fail "CDL device has no $key: $line"
            }
        }
        set values {}
        dict for {key value} $params {
            if {$key eq "mult"} {
                # mult only scales the models' mismatch terms and defaults
                # to 1. Another value has no exact ngspice meaning here.
                if {[Number $value] != 1} {
                    bulic::fail "CDL device has mult=$value, only 1 is converted: $line"
                }
                continue
            }
            if {$key in $dropped} {
                continue
            }
            if {$key ni $kept} {
                bulic::fail "CDL device parameter $key is not converted: $line"
            }
            Number $value
            lappend values $key=$value
        }
        lappend lines [join [list X[string range $name 1 end] {*}$nodes \
            [Model $model] {*}$values]]
    }

    if {!$opened || !$closed} {
        bulic::fail "CDL text is not one complete subckt"
    }
    return [join $lines \n]
}

# ===========================================================================
# Netlists for the bench
# ===========================================================================

proc bulic::netlist::plain {cell} {
    set subckt [bulic::cells::subckt [dict get $cell name]]
    set file   [KitPath cdl]
    set text   [cdl_to_ngspice [subckt_text $file $subckt]]
    return "* $subckt from kit CDL, converted ([file tail $file])\n$text"
}

# ===========================================================================
# Device summary
# ===========================================================================

# Both count and width_total weigh each device by its m, so a device with
# m=4 counts as four devices of its width. Widths are in um, which is what
# the models' scale makes of a bare number.
proc bulic::netlist::devices {text} {
    variable library
    set summary {}
    foreach line [Lines $text] {
        set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {[string index $line 0] eq "*"
                || [string match .subckt* $word] || [string match .ends* $word]} {
            continue
        }
        if {[string index $word 0] ni {m x}} {
            bulic::fail "no device summary for line: $line"
        }

        lassign [Device $line] name nodes model params
        if {[string index $word 0] eq "x" && ![string match ${library}__* $model]} {
            bulic::fail "instance $name is not a $library device: $line"
        }
        if {![dict exists $params w]} {
            bulic::fail "device $name has no w: $line"
        }
        set width [Number [dict get $params w]]
        set count 1
        if {[dict exists $params m]} {
            set count [dict get $params m]
            if {![string is integer -strict $count] || $count < 1} {
                bulic::fail "device $name has m=$count, not a whole number: $line"
            }
        }

        set model [Model $model]
        if {![dict exists $summary $model]} {
            dict set summary $model {count 0 width_total 0.0}
        }
        dict set summary $model count \
            [expr {[dict get $summary $model count] + $count}]
        dict set summary $model width_total \
            [expr {[dict get $summary $model width_total] + $width * $count}]
    }
    return $summary
}
