# ============================================================================
# haudo_bias_extract.tcl  Flat capacitance extraction of the drawn bias
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/haudo_bias_extract.tcl

set gds_in    [file normalize build/bias/haudo_bias.gds]
set work      [file normalize build/bias/extract]
set spice_out [file normalize build/bias/haudo_bias_flat.spice]

# Magic writes the .ext files where it runs, whatever extract path says.
file mkdir $work
cd $work
gds read $gds_in
load haudo_bias

# Extracted flat, so that coupling between a device cell and the straps
# drawn over it is counted once in full.
flatten haudo_bias_flat
load haudo_bias_flat
select top cell

extract do local
extract no resistance
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $spice_out
quit -noprompt
