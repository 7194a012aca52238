# -----------------------------------------------------------------------------
# footprints.tcl   Bounding boxes of the kit's Magic device generators
# -----------------------------------------------------------------------------
# Run by tests/test_optimise.py with the kit's magicrc. Draws each device as
# the layout generators call gencell_makecell and prints one line a device:
#   footprint <device> <w> <l> <fingers or rows> <x1> <y1> <x2> <y2>   (um)

drc off

set mos {
    pfet_g5v0d10v5 6.0  6.0 1
    pfet_g5v0d10v5 3.0  6.0 1
    pfet_g5v0d10v5 1.0  1.0 1
    pfet_g5v0d10v5 8.0  0.5 8
    pfet_g5v0d10v5 8.0  1.0 4
    nfet_g5v0d10v5 4.0  0.5 1
    nfet_g5v0d10v5 2.1  0.5 1
    nfet_g5v0d10v5 10.0 2.0 1
}

proc report {cell line} {
    load $cell
    select top cell
    units microns
    puts "footprint $line [select bbox]"
    units default
}

foreach {device w l nf} $mos {
    report [magic::gencell_makecell sky130::sky130_fd_pr__$device w $w l $l nf $nf m 1 \
        guard 0 topc 1 botc 1 viasrc 100 viadrn 100 viagate 100] "$device $w $l $nf"
}
foreach rows {1 3} {
    report [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 1 \
        ny $rows] "cap_mim_m3_1 30.0 30.0 $rows"
}
report [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l 20 m 1 \
    nx 1 guard 0] "res_high_po 0.69 20.0 1"
quit -noprompt
