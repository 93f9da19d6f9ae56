# ---------------------------------------------------------------------------
# netlist.test : subckt reading, CDL conversion and the lsbuf stall
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require bulic

set casesFolder [file join [file dirname [file normalize [info script]]] cases]

# ===========================================================================
# Helpers
# ===========================================================================

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    return [list [dict get $options -errorcode] $message]
}

proc cdlText {name} {
    bulic::netlist::subckt_text [bulic::netlist::KitPath cdl] [bulic::cells::subckt $name]
}

# Parameters of each device line, as a name -> parameters dict with the
# device letter dropped from the name
proc deviceParameters {text} {
    set found {}
    foreach line [split $text \n] {
        if {[string toupper [string index $line 0]] in {M X}} {
            lassign [bulic::netlist::Device $line] name nodes model parameters
            dict set found [string range $name 1 end] $parameters
        }
    }
    return $found
}

# Device summaries agree when counts match and widths agree to rounding.
proc sameDevices {left right} {
    if {[lsort [dict keys $left]] ne [lsort [dict keys $right]]} {
        return 0
    }
    dict for {model summary} $left {
        set other [dict get $right $model]
        if {[dict get $summary count] != [dict get $other count]} {
            return 0
        }
        set width [dict get $summary width_total]
        if {abs($width - [dict get $other width_total]) > 1e-9 * $width} {
            return 0
        }
    }
    return 1
}

# Matches a list of values against a list of {low high} bounds.
proc withinBounds {bounds values} {
    if {[llength $bounds] != [llength $values]} {
        return 0
    }
    foreach range $bounds value $values {
        lassign $range low high
        if {![string is double -strict $value] || $value <= $low || $value >= $high} {
            return 0
        }
    }
    return 1
}
customMatch within withinBounds

# Fills the committed deck with one netlist of the lsbuf, runs it once and
# returns the DC level of X for A low and A high.
proc stallDeck {kind text folder} {
    set netlist [file join $folder lsbuf_lh_isowell_4_$kind.sp]
    set channel [open $netlist w]
    puts $channel $text
    close $channel

    set template [file join $::casesFolder lsbuf_lh_isowell_4_shipped_spice_stalls.sp]
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set text [string map [list \
        "{{models}}"  [bulic::netlist::KitPath models] \
        "{{process}}" tt \
        "{{netlist}}" $netlist] $text]
    if {[regexp {\{\{\w+\}\}} $text field]} {
        error "deck field $field is not filled"
    }
    set deck [file join $folder stall_$kind.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set output [exec ngspice -b $deck 2>@1]
    set levels {}
    foreach node {x_low x_high} {
        if {![regexp -line "^$node\\s+(\\S+)\\s*\$" $output -> value]
                || ![string is double -strict $value]} {
            error "ngspice printed no $node:\n$output"
        }
        dict set levels $node $value
    }
    return $levels
}

# ===========================================================================
# Subckt text and ports
# ===========================================================================

test netlist-2.1 {CDL subckt runs from .SUBCKT to .ENDS with continuations joined} -body {
    set lines [split [cdlText lpflow_lsbuf_lh_isowell_4] \n]
    list [lindex $lines 0 0] [lindex $lines end 0] [llength $lines] \
        [llength [lsearch -all -glob $lines +*]] \
        [llength [lsearch -all -glob $lines {M* m=4 * perim=1.14}]]
} -result {.SUBCKT .ENDS 13 0 4}

test netlist-2.2 {subckt names match without regard to case} -body {
    set upper [bulic::netlist::subckt_text [bulic::netlist::KitPath spice] \
        SKY130_FD_SC_HD__LPFLOW_ISOBUFSRC_1]
    expr {$upper eq [bulic::netlist::subckt_text [bulic::netlist::KitPath spice] \
        sky130_fd_sc_hd__lpflow_isobufsrc_1]}
} -result 1

test netlist-2.3 {missing subckt fails} -body {
    failure {bulic::netlist::subckt_text [bulic::netlist::KitPath cdl] \
        sky130_fd_sc_hd__no_such_cell}
} -match glob -result {BULIC {subckt sky130_fd_sc_hd__no_such_cell not found*}}

test netlist-2.4 {subckt without .ends fails} -setup {
    set file [makeFile ".subckt open A B\nM1 A B A A nfet_01v8 w=1 l=0.15" open.cdl]
} -body {
    failure {bulic::netlist::subckt_text $file open}
} -cleanup {
    removeFile open.cdl
} -match glob -result {BULIC {subckt open in open.cdl has no .ends}}

test netlist-2.5 {missing netlist file fails} -body {
    failure {bulic::netlist::subckt_text [file join [temporaryDirectory] none.cdl] x}
} -match glob -result {BULIC {netlist * cannot be read}}

test netlist-2.6 {ports come from the .subckt line, continuation included} -setup {
    set file [makeFile ".subckt wide A B\n+ C D\n* note\n+ E\n.ends" wide.sp]
} -body {
    bulic::netlist::ports $file wide
} -cleanup {
    removeFile wide.sp
} -result {A B C D E}

# ===========================================================================
# CDL conversion
# ===========================================================================

test netlist-3.1 {converted lsbuf keeps device count, width and m per model} -body {
    set cdl [cdlText lpflow_lsbuf_lh_isowell_4]
    set converted [bulic::netlist::cdl_to_ngspice $cdl]
    list [expr {[bulic::netlist::devices $cdl] eq [bulic::netlist::devices $converted]}] \
        [dict get [bulic::netlist::devices $converted] sky130_fd_pr__nfet_01v8 count] \
        [dict get [bulic::netlist::devices $converted] sky130_fd_pr__pfet_01v8_hvt count]
} -result {1 14 8}

test netlist-3.2 {output stage of the converted lsbuf carries m=4} -body {
    set converted [bulic::netlist::cdl_to_ngspice [cdlText lpflow_lsbuf_lh_isowell_4]]
    set output {}
    foreach line [split $converted \n] {
        if {[string index $line 0] eq "X" && [lindex $line 1] eq "X"} {
            lappend output [lindex $line 5] [lsearch -inline -glob $line m=*]
        }
    }
    set output
} -result {sky130_fd_pr__pfet_01v8_hvt m=4 sky130_fd_pr__nfet_01v8 m=4}

test netlist-3.3 {conversion drops only what the models do not declare} -body {
    set converted [bulic::netlist::cdl_to_ngspice [cdlText lpflow_lsbuf_lh_isowell_4]]
    set keys {}
    foreach line [split $converted \n] {
        if {[string index $line 0] eq "X"} {
            foreach token [lrange $line 6 end] {
                lappend keys [lindex [split $token =] 0]
            }
        }
    }
    list [lsort -unique $keys] [string match -nocase *pininfo* $converted] \
        [lindex [split $converted \n] end]
} -result {{l m sa sb sd w} 0 .ends}

test netlist-3.4 {models gain the library prefix once} -body {
    bulic::netlist::cdl_to_ngspice [join {
        ".SUBCKT pair A B"
        "MN1 A B A A nfet_01v8 m=1 w=0.65 l=0.15"
        "MN2 A B A A sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15"
        ".ENDS pair"
    } \n]
} -result ".subckt pair A B\nXN1 A B A A sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15\nXN2 A B A A sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15\n.ends"

test netlist-3.5 {CDL line with an unknown device letter fails} -body {
    failure {bulic::netlist::cdl_to_ngspice [join {
        ".SUBCKT pair A B"
        "MN1 A B A A nfet_01v8 m=1 w=0.65 l=0.15"
        "RR1 A B sky130_fd_pr__res_generic_po w=0.48 l=2"
        ".ENDS pair"
    } \n]}
} -match glob -result {BULIC {CDL line is not converted*RR1*}}

test netlist-3.6 {unknown device parameter fails} -body {
    failure {bulic::netlist::cdl_to_ngspice [join {
        ".SUBCKT pair A B"
        "MN1 A B A A nfet_01v8 m=1 w=0.65 l=0.15 nfin=2"
        ".ENDS pair"
    } \n]}
} -match glob -result {BULIC {CDL device parameter nfin is not converted*}}

test netlist-3.7 {mult other than 1 fails} -body {
    failure {bulic::netlist::cdl_to_ngspice [join {
        ".SUBCKT pair A B"
        "MN1 A B A A nfet_01v8 m=1 w=0.65 l=0.15 mult=2"
        ".ENDS pair"
    } \n]}
} -match glob -result {BULIC {CDL device has mult=2*}}

test netlist-3.8 {device without a width fails} -body {
    failure {bulic::netlist::cdl_to_ngspice [join {
        ".SUBCKT pair A B"
        "MN1 A B A A nfet_01v8 m=1 l=0.15"
        ".ENDS pair"
    } \n]}
} -match glob -result {BULIC {CDL device has no w*}}

test netlist-3.9 {text that is not one whole subckt fails} -body {
    list \
        [failure {bulic::netlist::cdl_to_ngspice "MN1 A B A A nfet_01v8 w=1 l=0.15"}] \
        [failure {bulic::netlist::cdl_to_ngspice ".SUBCKT pair A B\nMN1 A B A A nfet_01v8 w=1 l=0.15"}]
} -match glob -result {{BULIC {CDL line before .subckt*}} {BULIC {CDL text is not one complete subckt}}}

# ===========================================================================
# Device summary
# ===========================================================================

test netlist-4.1 {summary weighs devices by m} -body {
    bulic::netlist::devices [join {
        ".subckt pair A B"
        "XN1 A B A A sky130_fd_pr__nfet_01v8 m=4 w=0.5 l=0.15"
        "XN2 A B A A sky130_fd_pr__nfet_01v8 w=0.25 l=0.15"
        ".ends"
    } \n]
} -result {sky130_fd_pr__nfet_01v8 {count 5 width_total 2.25}}

test netlist-4.2 {kit SPICE and CDL of the lsbuf hold the same devices} -body {
    sameDevices [bulic::netlist::devices [cdlText lpflow_lsbuf_lh_isowell_4]] \
        [bulic::netlist::devices [bulic::netlist::subckt_text \
            [bulic::netlist::KitPath spice] sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4]]
} -result 1

test netlist-4.3 {summary of a line that is not a device fails} -body {
    failure {bulic::netlist::devices "C1 A B 1f"}
} -match glob -result {BULIC {no device summary for line: C1 A B 1f}}

# ===========================================================================
# Plain netlists
# ===========================================================================

foreach name [bulic::cells::names] {
    test netlist-5.$name "plain netlist is the kit CDL, converted" -body {
        set text  [bulic::netlist::plain [bulic::cells::load $name]]
        set lines [split $text \n]
        list [lindex $lines 0] [lindex $lines 1 1] [lindex $lines end 0] \
            [expr {[join [lrange $lines 1 end] \n] eq [bulic::netlist::cdl_to_ngspice [cdlText $name]]}]
    } -match glob -result [list \
        "* sky130_fd_sc_hd__$name from kit CDL, converted (sky130_fd_sc_hd.cdl)" \
        sky130_fd_sc_hd__$name .ends 1]
}

# ===========================================================================
# The six cells of the specification in the kit CDL
# ===========================================================================

# Five cells carry the stress terms sa, sb and sd. The CDL of the tap_1
# shifter is in extracted form, with junction areas and perimeters instead.
set stress    {area l m mult perim sa sb sd topography w}
set extracted {ad as l pd ps w}
foreach {name carried kept} [list \
    lpflow_lsbuf_lh_isowell_4        $stress    {l m sa sb sd w} \
    lpflow_lsbuf_lh_hl_isowell_tap_1 $extracted {ad as l pd ps w} \
    lpflow_isobufsrc_1               $stress    {l m sa sb sd w} \
    lpflow_isobufsrc_8               $stress    {l m sa sb sd w} \
    lpflow_inputiso1n_1              $stress    {l m sa sb sd w} \
    lpflow_clkbufkapwr_2             $stress    {l m sa sb sd w} \
] {
    test netlist-7.1.$name "every device in the kit CDL carries {$carried}" -body {
        set sets {}
        dict for {device parameters} [deviceParameters [cdlText $name]] {
            lappend sets [lsort [dict keys $parameters]]
        }
        lsort -unique $sets
    } -result [list $carried]

    test netlist-7.2.$name "conversion keeps {$kept} as the CDL writes them" -body {
        set cdl       [deviceParameters [cdlText $name]]
        set converted [deviceParameters [bulic::netlist::cdl_to_ngspice [cdlText $name]]]
        set changed {}
        dict for {device parameters} $cdl {
            set expected [dict remove $parameters mult topography area perim]
            if {![dict exists $converted $device]
                    || [dict get $converted $device] ne $expected} {
                lappend changed $device
            }
        }
        set sets {}
        dict for {device parameters} $converted {
            lappend sets [lsort [dict keys $parameters]]
        }
        list [expr {[dict size $converted] == [dict size $cdl]}] $changed [lsort -unique $sets]
    } -result [list 1 {} [list $kept]]

    test netlist-7.3.$name "conversion keeps device count, width per type and m" -body {
        set cdl       [cdlText $name]
        set converted [bulic::netlist::cdl_to_ngspice $cdl]
        set multipliers {}
        foreach text [list $cdl $converted] {
            set found {}
            dict for {device parameters} [deviceParameters $text] {
                lappend found $device [expr {[dict exists $parameters m]
                    ? [dict get $parameters m] : "none"}]
            }
            lappend multipliers $found
        }
        list [expr {[bulic::netlist::devices $cdl] eq [bulic::netlist::devices $converted]}] \
            [expr {[lindex $multipliers 0] eq [lindex $multipliers 1]}]
    } -result {1 1}
}

# ===========================================================================
# Shipped SPICE of the lsbuf stalls
# ===========================================================================

test netlist-6.1 {shipped SPICE holds X near 0.43 V with A low} -setup {
    set folder [makeDirectory stall_spice]
} -body {
    set text [bulic::netlist::subckt_text [bulic::netlist::KitPath spice] \
        sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4]
    dict get [stallDeck spice $text $folder] x_low
} -cleanup {
    removeDirectory stall_spice
} -match within -result {{0.2 0.7}}

test netlist-6.2 {converted CDL drives X to both rails} -setup {
    set folder [makeDirectory stall_cdl]
} -body {
    set text [bulic::netlist::plain [bulic::cells::load lpflow_lsbuf_lh_isowell_4]]
    set levels [stallDeck cdl $text $folder]
    list [dict get $levels x_low] [dict get $levels x_high]
} -cleanup {
    removeDirectory stall_cdl
} -match within -result {{-Inf 0.05} {1.75 Inf}}

cleanupTests
