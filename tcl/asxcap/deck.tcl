namespace eval ::asxcap::deck {
    variable children [dict create]
}

proc ::asxcap::deck::template {name} {
    return [::asxcap::read_file [file join $::asxcap::top decks $name]]
}

proc ::asxcap::deck::fill {text values} {
    set map {}
    dict for {key value} $values {
        lappend map @[string toupper $key]@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_0-9]+@} $text left]} {
        ::asxcap::fail 502 "deck template: no value for $left"
    }
    return $text
}

proc ::asxcap::deck::spiceinit {osdi} {
    set lines [list "set num_threads=1"]
    foreach path $osdi {
        lappend lines "osdi '$path'"
    }
    return "[join $lines \n]\n"
}

# files that a text reads directly by .lib or .include
proc ::asxcap::deck::direct_includes {text directory} {
    set paths {}
    foreach line [split $text \n] {
        set line [string trim $line]

        # ".lib NAME" opens a section; only ".lib FILE SECTION" reads a file
        if {![regexp -nocase {^\.(include|inc)\s+(\S+)} $line -> kind path]
                && ![regexp -nocase {^\.(lib)\s+(\S+)\s+\S+} $line -> kind path]} {
            continue
        }
        set path [string trim $path {'"}]
        if {[file pathtype $path] ne "absolute"} {
            set path [file join $directory $path]
        }
        set path [file normalize $path]
        if {![file isfile $path]} {
            ::asxcap::fail 503 "deck: included file $path is missing"
        }
        lappend paths $path
    }
    return $paths
}

# a kit file's own includes are read once a run, as its digest is
proc ::asxcap::deck::included_files {text directory} {
    variable children
    set seen {}
    set queue [direct_includes $text $directory]
    while {[llength $queue]} {
        set queue [lassign $queue path]
        if {$path in $seen} {
            continue
        }
        lappend seen $path
        if {![dict exists $children $path]} {
            dict set children $path [direct_includes [::asxcap::read_file $path] [file dirname $path]]
        }
        lappend queue {*}[dict get $children $path]
    }
    return $seen
}

# The cache key is the deck text, so the contents of every model, netlist
# and OSDI file it loads are written into it as digests. An edited kit
# then changes the key although no path in the deck has changed.
proc ::asxcap::deck::with_digests {text osdi} {
    set lines {}
    foreach path [concat [included_files $text [pwd]] $osdi] {
        lappend lines "* sha256 [::asxcap::file_digest $path] $path"
    }
    set title [lindex [split $text \n] 0]
    set rest [join [lrange [split $text \n] 1 end] \n]
    return "$title\n[join $lines \n]\n$rest"
}
