set cell $env(CELL)
set gds [file normalize $env(GDS)]
set work [file normalize $env(WORK)]
set flat ${cell}_flat

crashbackups stop
drc off

if {[catch {gds read $gds} message] || [cellname list exists $cell] == 0} {
    puts stderr "extract: cannot read $cell from $gds: $message"
    exit 1
}
load $cell
select top cell
expand

# one flat cell, so that extresist sees every device and wire of the block at once
flatten $flat
load $flat
select top cell

# The pins of the GDS come back as ports. Other labels, such as the limiters' gate and shunt
# nets, only name their nets, so ports are made of every label only where the GDS has no pin.
if {[port first] < 0} {
    port makeall
}

file mkdir $work
cd $work
extract do local
extract do resistance
extract all

# every resistor kept, with no merging of small ones and no threshold
extresist simplify off
extresist threshold 0
extresist tolerance 1e-6
extresist all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
if {[catch {ext2spice -o $flat.spice} message] || ![file exists $flat.res.ext]} {
    puts stderr "extract: resistance extraction of $cell failed: $message"
    exit 1
}
puts "extract: $cell -> [file join $work $flat.res.ext]"
quit -noprompt
