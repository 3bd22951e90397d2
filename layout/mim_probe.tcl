# Bare MIM extraction probe
snap internal

# one 20 x 20 um cap_mim_m3_1 from the kit's generator, nothing else
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
load mim_probe
getcell $cap child 0 0 parent 0 0
identify xc

# flatten, then extract capacitance the way the sign-off's extraction does
select top cell
flatten mim_probe_flat
load mim_probe_flat
extract all
ext2spice cthresh 0
ext2spice
quit -noprompt
