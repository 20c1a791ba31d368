namespace eval checksum {}

proc checksum::of {text} {
    return [lindex [exec sha256sum << $text] 0]
}

# a text with its checksum as a last comment line
proc checksum::seal {text} {
    return "$text* sha256 [of $text]\n"
}

# The text before the checksum line, refused where the line is missing or does not hold.
proc checksum::open_seal {text where} {
    if {![regexp {^(.*\n)\* sha256 ([0-9a-f]{64})\n$} $text -> body sum]} {
        error "$where does not end with the checksum line that its writer adds"
    }
    if {[of $body] ne $sum} {
        error "$where was changed after it was written, its checksum does not hold"
    }
    return $body
}
