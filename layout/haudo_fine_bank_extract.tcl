# ============================================================================
# haudo_fine_bank_extract.tcl  Flat capacitance extraction of the fine bank
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/haudo_fine_bank_extract.tcl

set gds_in    [file normalize build/fine/haudo_fine_bank.gds]
set work      [file normalize build/fine/extract]
set spice_out [file normalize build/fine/haudo_fine_bank_flat.spice]

# Magic writes the .ext files where it runs, whatever extract path says.
file mkdir $work
cd $work
gds read $gds_in
load haudo_fine_bank

# Extracted flat, so that coupling between a device cell and the straps
# drawn over it is counted once in full.
flatten haudo_fine_bank_flat
load haudo_fine_bank_flat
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
