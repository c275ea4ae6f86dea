# Magic extraction of the drawn op-amp, capacitance only, flat
# run from the project's root after layout/opamp.tcl has written build/gds/opamp.gds

crashbackups stop
drc off
if {[catch {
    gds read build/gds/opamp.gds
    load opamp
    select top cell
    expand
    # flat, so the wiring of the top cell couples to the devices' own shapes
    flatten opamp_flat
    load opamp_flat
    select top cell
    extract path build/extracted
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -p build/extracted -o build/extracted/opamp_magic.spice
} problem]} {
    puts stderr "extract.tcl: $problem"
    exit 1
}
quit -noprompt
