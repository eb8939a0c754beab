# The reference of tests/test_cells.py's SingleCaps: a C-only Magic extraction of one cell
# (no resistors, cthresh 0: each capacitor once) in the style of one corner.
if {[catch {
    gds read in.gds
    load %(cell)s
    flatten %(cell)s_ref
    load %(cell)s_ref
    select top cell
    port makeall
    extract style %(style)s
    extract all
    ext2spice cthresh 0
    ext2spice -o c.spice
} err]} {
    puts "CAVETTA_ERROR $err"
}
quit -noprompt
