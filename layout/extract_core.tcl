# lna_core extraction for simulation: flat, every capacitor kept, fingers left to merge_fingers.py
# Run from build/extract, where the .ext files go

gds read ../layout/lna_core.gds
load lna_core
select top cell

extract do local
extract all

ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice merge none
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o lna_core.flat.spice
quit -noprompt
