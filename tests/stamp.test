# Step stamps and the code digest

source [file join [file dirname [info script]] common.tcl]

# Stamp a step with two outputs in a fresh build folder, and return the outputs
proc stamped {name key} {
    set ::env(ITAL_BUILD) [scratch stamp-$name]
    set outputs [list [ital::build outputs $name.first] [ital::build outputs $name.second]]
    foreach output $outputs {
        ital::write_file $output "output of $name\n"
    }
    ital::stamp $name $key
    return $outputs
}

puts "stamps"

test stamp-same {the same key with every output present is unchanged} {
    ital::unchanged same [string repeat a 64] [stamped same [string repeat a 64]]
} 1

test stamp-other-key {a key other than the stamped one is changed, in both orders} {
    set first [stamped other [string repeat a 64]]
    set before [ital::unchanged other [string repeat b 64] $first]
    set second [stamped other [string repeat b 64]]
    list $before [ital::unchanged other [string repeat a 64] $second]
} {0 0}

test stamp-prefix {a key one character shorter or longer than the stamped one is changed} {
    set outputs [stamped prefix [string repeat a 64]]
    list [ital::unchanged prefix [string repeat a 63] $outputs] [ital::unchanged prefix [string repeat a 65] $outputs]
} {0 0}

test stamp-missing-output {a missing output is changed, the first or the last} {
    set outputs [stamped missing-first [string repeat a 64]]
    file delete [lindex $outputs 0]
    set first [ital::unchanged missing-first [string repeat a 64] $outputs]
    set outputs [stamped missing-last [string repeat a 64]]
    file delete [lindex $outputs end]
    list $first [ital::unchanged missing-last [string repeat a 64] $outputs]
} {0 0}

test stamp-none {a step never stamped is changed} {
    set ::env(ITAL_BUILD) [scratch stamp-none]
    set output [ital::build outputs none.txt]
    ital::write_file $output "output of none\n"
    ital::unchanged none [string repeat a 64] [list $output]
} 0

test stamp-unstamped {a stamp cleared by unstamp is changed and its file is gone} {
    set outputs [stamped cleared [string repeat a 64]]
    ital::unstamp cleared
    list [ital::unchanged cleared [string repeat a 64] $outputs] [file exists [ital::build stamps cleared]]
} {0 0}

test stamp-unstamp-none {unstamp of a step never stamped passes} {
    set ::env(ITAL_BUILD) [scratch stamp-unstamp-none]
    ital::unstamp never
} {}

test stamp-garbled {a stamp file without its line end or with a second line is changed} {
    set outputs [stamped garbled [string repeat a 64]]
    ital::write_file [ital::build stamps garbled] [string repeat a 64]
    set bare [ital::unchanged garbled [string repeat a 64] $outputs]
    ital::write_file [ital::build stamps garbled] "[string repeat a 64]\n[string repeat a 64]\n"
    list $bare [ital::unchanged garbled [string repeat a 64] $outputs]
} {0 0}

test stamp-separate {each step has its own stamp} {
    set outputs [stamped first [string repeat a 64]]
    ital::stamp second [string repeat b 64]
    list [ital::unchanged first [string repeat a 64] $outputs] [ital::unchanged second [string repeat a 64] $outputs] \
        [ital::unchanged second [string repeat b 64] $outputs]
} {1 0 1}

puts "code digest"

# Copy the code folders of the project under a scratch root
proc code_copy {name} {
    set copy [scratch root-$name]
    foreach folder {tcl decks magic} {
        file copy [file join $ital::root $folder] $copy
    }
    return $copy
}

# Digest the code of another root
proc digest_of {root} {
    set saved $ital::root
    set ital::root $root
    try {
        return [ital::code_digest]
    } finally {
        set ital::root $saved
    }
}

proc append_comment {path} {
    ital::write_file $path "[ital::read_file $path]* changed\n"
}

test digest-twice {the digest is the same twice in a row} {
    set first [ital::code_digest]
    list [regexp {^[0-9a-f]{64}$} $first] [expr {$first eq [ital::code_digest]}]
} {1 1}

test digest-copy {a copy of the code in another folder has the same digest} {
    expr {[digest_of [code_copy same]] eq [ital::code_digest]}
} 1

foreach file {decks/arc_edge.sp decks/vth_bench.sp tcl/char/deck.tcl magic/extract.tcl} {
    test digest-[string map {/ -} $file] "changing $file changes the digest" {
        set copy [code_copy changed]
        set before [digest_of $copy]
        append_comment [file join $copy $file]
        expr {$before ne [digest_of $copy]}
    } 1
}

test digest-restored {restoring a template's text restores the digest, whatever its time} {
    set copy [code_copy restored]
    set path [file join $copy decks arc.sp]
    set text [ital::read_file $path]
    set before [digest_of $copy]
    append_comment $path
    set changed [digest_of $copy]
    after 1100
    ital::write_file $path $text
    list [expr {$changed ne $before}] [expr {[digest_of $copy] eq $before}]
} {1 1}

test digest-new-template {a new template changes the digest} {
    set copy [code_copy new]
    set before [digest_of $copy]
    ital::write_file [file join $copy decks extra.sp] "* extra template\n"
    expr {$before ne [digest_of $copy]}
} 1

test digest-renamed {a template renamed with the same text changes the digest} {
    set copy [code_copy renamed]
    set before [digest_of $copy]
    file rename [file join $copy decks age_echo.sp] [file join $copy decks age_echo_renamed.sp]
    expr {$before ne [digest_of $copy]}
} 1

test digest-no-magic {a root without its Magic scripts fails} -body {
    set copy [code_copy no-magic]
    file delete -force [file join $copy magic]
    digest_of $copy
} -returnCodes error -match glob -result *

test digest-root-restored {the digest of the project is unchanged after the copies} {
    expr {[ital::code_digest] eq [digest_of $ital::root]}
} 1

cleanupTests
