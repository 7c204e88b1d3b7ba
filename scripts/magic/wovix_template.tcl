# Template properties
# The properties go into the .mag text, not through Magic's `property` command: Magic
# 8.3.629 here leaves MASKHINTS_* empty when set by that command (doc/template.md).
package require json

namespace eval wovix {
    variable T {}
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # Magic's lambda for ihp-sg13g2 is 10 nm (cifoutput scalefactor 10 nanometers).
    variable lambda_nm 10.0
}

proc wovix::load_template {{path ""}} {
    variable T
    variable root
    if {$path eq "" && [info exists ::env(WOVIX_TEMPLATE)] && $::env(WOVIX_TEMPLATE) ne ""} {
        set path $::env(WOVIX_TEMPLATE)
    }
    if {$path eq ""} { set path [file join $root template wovix_template.json] }
    if {![file exists $path]} { error "wovix: template file $path is missing" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    if {[catch {set T [::json::json2dict $text]} msg]} {
        error "wovix: template file $path is not valid JSON: $msg"
    }
    foreach key {site cells row rails nwell psd kit_rules} {
        if {![dict exists $T $key]} { error "wovix: template file $path has no '$key'" }
    }
    return $T
}

proc wovix::get {args} {
    variable T
    if {$T eq {}} { load_template }
    return [dict get $T {*}$args]
}

# Read a .mag file: returns a dict with lines, unit_um, rects (dict of layer -> list of rects).
proc wovix::read_mag {path} {
    variable lambda_nm
    if {![file exists $path]} { error "wovix: layout $path is missing" }
    set fh [open $path r]
    set lines [split [string trimright [read $fh] "\n"] "\n"]
    close $fh
    if {[lindex $lines 0] ne "magic"} { error "wovix: $path is not a Magic layout" }
    set num 1
    set den 1
    set layer ""
    set rects [dict create]
    foreach l $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $l -> num den]} { continue }
        if {[regexp {^<< (\S+) >>$} $l -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> x0 y0 x1 y1]} {
            dict lappend rects $layer [list $x0 $y0 $x1 $y1]
        }
    }
    set unit_um [expr {$lambda_nm * $num / double($den) / 1000.0}]
    return [dict create lines $lines unit_um $unit_um rects $rects]
}

proc wovix::to_units {um unit_um} {
    set v [expr {$um / $unit_um}]
    set r [expr {round($v)}]
    if {abs($v - $r) > 1e-6} { error "wovix: $um um is off the layout grid" }
    return $r
}

proc wovix::bbox {rectlist} {
    set b {}
    foreach r $rectlist {
        lassign $r x0 y0 x1 y1
        if {$b eq {}} { set b $r; continue }
        lassign $b a0 b0 a1 b1
        set b [list [expr {min($a0,$x0)}] [expr {min($b0,$y0)}] [expr {max($a1,$x1)}] [expr {max($b1,$y1)}]]
    }
    return $b
}

# The cell width: every cell's NWell spans its full width plus the template's side overhang.
proc wovix::cell_width_um {mag} {
    set u [dict get $mag unit_um]
    if {![dict exists $mag rects nwell]} { error "wovix: the cell has no nwell, so its width is unknown" }
    lassign [bbox [dict get $mag rects nwell]] x0 y0 x1 y1
    set ov [get nwell overhang_side]
    if {abs($x0 * $u + $ov) > 1e-6} {
        error "wovix: the NWell starts at x = [expr {$x0 * $u}] um, not at the template's -$ov um"
    }
    set w [expr {($x1 - $x0) * $u - 2.0 * $ov}]
    set site [get site width]
    set n [expr {round($w / $site)}]
    if {$n < 1 || abs($n * $site - $w) > 1e-6} {
        error "wovix: cell width $w um is not a whole number of $site um sites"
    }
    return [expr {$n * $site}]
}

# The template's pSD strip for a cell of width w. An NWell tie stays out of it by pSD.d1
# in a closed hole, so the strip keeps a full-width bar at the top edge: a hole open to
# the edge would meet another row's hole there and leave a pSD neck under pSD.a. The bar
# and the pieces beside and below the hole must be at least pSD.a wide, the hole at least
# pSD.b wide and tall and pSD.l in area, else this fails.
proc wovix::psd_rects {w {ntap {}}} {
    set h [get row height]
    set ov [get psd overhang_side]
    set x0 [expr {-$ov}]
    set x1 [expr {$w + $ov}]
    set y0 [get psd y_low]
    if {$ntap eq {}} { return [list [list $x0 $y0 $x1 $h]] }
    set d1 [get kit_rules pSD.d1]
    lassign $ntap nx0 ny0 nx1 ny1
    set tx0 [expr {$nx0 - $d1}]
    set ty0 [expr {$ny0 - $d1}]
    set tx1 [expr {$nx1 + $d1}]
    set ty1 [expr {$ny1 + $d1}]
    set a [get kit_rules pSD.a]
    set b [get kit_rules pSD.b]
    foreach {what size min rule} [list \
            "the pSD piece left of the NWell tie" [expr {$tx0 - $x0}] $a pSD.a \
            "the pSD piece right of the NWell tie" [expr {$x1 - $tx1}] $a pSD.a \
            "the pSD piece below the NWell tie" [expr {$ty0 - $y0}] $a pSD.a \
            "the pSD bar above the NWell tie" [expr {$h - $ty1}] $a pSD.a \
            "the pSD hole's width around the NWell tie" [expr {$tx1 - $tx0}] $b pSD.b \
            "the pSD hole's height around the NWell tie" [expr {$ty1 - $ty0}] $b pSD.b] {
        if {$size < $min - 1e-9} {
            error "wovix: $what is [format %.3f $size] um, under $rule ($min um)"
        }
    }
    if {($tx1 - $tx0) * ($ty1 - $ty0) < [get kit_rules pSD.l] - 1e-9} {
        error "wovix: the pSD hole around the NWell tie is under pSD.l in area"
    }
    return [list [list $x0 $y0 $x1 $ty0] [list $x0 $ty0 $tx0 $ty1] \
                 [list $tx1 $ty0 $x1 $ty1] [list $x0 $ty1 $x1 $h]]
}

# NWell ties are drawn as Magic's nsubdiff (nsd) and nsubdiffcont (nsc): the kit's Magic
# output turns ntap into nBuLay (NBL), which is for isolated wells.
# The property lines for a cell, as a list of "string NAME VALUE" lines.
proc wovix::template_properties {mag {lefclass CORE}} {
    set u [dict get $mag unit_um]
    set w [cell_width_um $mag]
    set h [get row height]
    set ntap {}
    set tiles {}
    foreach name {nsd nsubdiff nsubstratendiff nsc nsubdiffcont nsubstratencontact} {
        if {[dict exists $mag rects $name]} { lappend tiles {*}[dict get $mag rects $name] }
    }
    if {$tiles ne {}} {
        lassign [bbox $tiles] a b c d
        set ntap [list [expr {$a * $u}] [expr {$b * $u}] [expr {$c * $u}] [expr {$d * $u}]]
    }
    set hint {}
    foreach r [psd_rects $w $ntap] {
        foreach v $r { lappend hint [to_units $v $u] }
    }
    set sym [get cells symmetry]
    return [list \
        "string FIXED_BBOX 0 0 [to_units $w $u] [to_units $h $u]" \
        "string LEFclass $lefclass" \
        "string LEFsite [get site name]" \
        "string LEFsymmetry $sym" \
        "string MASKHINTS_PSD [join $hint { }]"]
}

# Rewrite the .mag at path with the template properties (other properties are kept).
proc wovix::apply_template {path {lefclass CORE}} {
    set mag [read_mag $path]
    set props [template_properties $mag $lefclass]
    set names {FIXED_BBOX LEFclass LEFsite LEFsymmetry MASKHINTS_PSD}
    set out {}
    set kept {}
    set in_props 0
    foreach l [dict get $mag lines] {
        if {$l eq "<< properties >>"} { set in_props 1; continue }
        if {$l eq "<< end >>"} { set in_props 0; continue }
        if {$in_props} {
            if {[regexp {^string (\S+)} $l -> name] && $name in $names} { continue }
            lappend kept $l
            continue
        }
        lappend out $l
    }
    lappend out "<< properties >>" {*}$kept {*}$props "<< end >>"
    set fh [open $path w]
    puts $fh [join $out "\n"]
    close $fh
    return $props
}
