gds read hr_core.gds
load hr_core
flatten hr_core_flat
load hr_core_flat
select top cell
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice -d -o hr_core_fingers.spice
quit -noprompt
