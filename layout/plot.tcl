# Layout picture

# Exit with a status, because Magic reports a Tcl error and still exits 0
proc fail {message} {
    puts stderr "plot: $message"
    exit 1
}

proc setting {name fallback} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $fallback
}

proc write_file {name text} {
    set channel [open $name w]
    puts -nonewline $channel $text
    close $channel
}

# Run every step inside one catch, so that any Tcl error ends Magic with a failure status
if {[catch {
    set gds_file [setting PLOT_GDS build/layout/lowtrio_core.gds]
    set cell [setting PLOT_CELL lowtrio_core]
    set png_file [setting PLOT_PNG doc/lowtrio_core.png]
    set width 1000

    # Set the colour of each plotted group
    set palette {
        well    {242 238 205}
        ndiff   {165 215 150}
        pdiff   {220 195 145}
        gate    {190  90  90}
        poly    {230 120 120}
        li      {210 185 230}
        metal1  {120 160 250}
        metal2  {235 130 205}
        metal3  {100 205 205}
        metal4  {245 175  80}
        metal5  {150 200 100}
        mim     {165 125  85}
        contact { 70  70  70}
    }

    # Assign Magic display styles to groups
    # A layer type whose first style is not listed (implants, fill, markers) is not drawn.
    set groups {
        cwell well  nwell well
        ndiffusion ndiff  ndiff_in_nwell ndiff
        pdiffusion pdiff  pdiff_in_pwell pdiff
        ntransistor gate  ptransistor gate
        polysilicon poly  poly_resist poly
        metal1 li  metal2 metal1  metal3 metal2
        metal4 metal3  metal5 metal4  metal6 metal5
    }
    set contact_styles {contact_X'es via1arrow via2arrow via3alt via4 via5 via6 via7}

    # Find ImageMagick before the slow part
    set converter [lindex [auto_execok magick] 0]
    if {$converter eq ""} {
        fail "ImageMagick's magick is not installed (Debian package imagemagick)"
    }
    if {![file readable $gds_file]} {
        fail "no GDS file $gds_file"
    }

    # Read the technology file
    # Magic takes PNM colours from the display styles, and a null display loads none,
    # so every layer comes out white. A copy of the technology file is loaded instead,
    # with a plot section that names its own colour map and style file.
    set technology_file [tech filename]
    set channel [open $technology_file]
    set technology [read $channel]
    close $channel
    if {![regexp {\nstyles\n(.*?)\nend\n} $technology -> style_section]} {
        fail "$technology_file has no styles section"
    }
    if {![regexp -indices {\nplot\n.*?\nend\n} $technology plot_span]} {
        fail "$technology_file has no plot section"
    }

    # Name one display style per group
    set colours ""
    set styles "\ndisplay_styles 7\n"
    set index 0
    foreach {group rgb} $palette {
        append colours "$rgb $index\n"
        append styles "[expr {$index + 1}] 1 $index 0 solid 0 - $group\n"
        incr index
    }

    # Draw each layer type in the colour of its group
    set work_files {}
    foreach suffix {.cmap .dstyle .tech} {
        close [file tempfile name /tmp/plot$suffix]
        lappend work_files $name
    }
    lassign $work_files colour_file style_file plot_technology_file

    set plot_section "plot\n style pnm\n  color $colour_file\n  dstyle $style_file\n"
    foreach line [split $style_section \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2 || [string match #* [lindex $words 0]]} {
            continue
        }
        lassign $words type first
        if {$type eq "styletype" || ![dict exists $groups $first]} {
            continue
        }
        set group [dict get $groups $first]
        foreach style [lrange $words 1 end] {
            if {$style in $contact_styles} {
                set group contact
            }
        }
        if {"mems" in $words} {
            set group mim
        }
        append plot_section "  draw $type $group\n"
    }
    append plot_section "end\n"

    # Load the copy with this plot section
    set technology [string replace $technology {*}$plot_span "\n$plot_section"]
    write_file $colour_file $colours
    write_file $style_file $styles
    write_file $plot_technology_file $technology
    tech load $plot_technology_file -noprompt
    file delete {*}$work_files
    if {[tech filename] ne $plot_technology_file} {
        fail "Magic did not load the plotting copy of $technology_file"
    }

    # Read the layout
    puts "plot: reading $gds_file"
    drc off
    gds read $gds_file
    if {[cellname list exists $cell] eq 0} {
        fail "$gds_file holds no cell $cell"
    }

    # Plot the whole cell
    load $cell
    select top cell
    expand
    set pnm_file [file rootname $png_file].pnm
    file mkdir [file dirname $png_file]
    file delete -force $pnm_file $png_file
    puts "plot: drawing $cell at $width pixels across"
    plot pnm $pnm_file $width
    if {![file exists $pnm_file] || [file size $pnm_file] == 0} {
        fail "Magic wrote no picture $pnm_file"
    }

    # Convert to a small PNG
    if {[catch {exec $converter $pnm_file +dither -colors 64 PNG8:$png_file} message]} {
        file delete -force $pnm_file
        fail "conversion of $pnm_file failed: $message"
    }
    file delete -force $pnm_file
    if {![file exists $png_file] || [file size $png_file] == 0} {
        fail "ImageMagick wrote no $png_file"
    }
    puts "plot: wrote $png_file ([file size $png_file] bytes)"
} message]} {
    fail $message
}
quit -noprompt
