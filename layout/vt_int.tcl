# vt_int layout
snap internal

# generate the devices
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 59 l 59]
set mos [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w 0.42 l 2 guard 1 viagr 100]

# The reset nMOS sits below the MIM's south-west corner, with its drain facing
# west. in then runs from that drain through one via stack and a short metal4
# strip straight into the top plate. vss takes the east side (source, guard
# ring and a metal3 strap up to the bottom plate) and rst leaves to the south,
# so neither comes near in, and the top plate has only its own bottom plate
# (vss) beneath it.

# place the MIM and the nMOS by their centres (internal units of 0.005 um)
load vt_int
getcell $cap child 0 0 parent 0 0
identify xci
getcell $mos child 0 0 parent -5000 -6800
identify xmr

# in: drain to a via stack west of the guard ring
box values -28.50um -34.15um -26.03um -33.85um
paint metal1
box values -28.65um -34.50um -27.75um -33.60um
paint metal2
paint metal3
box values -28.55um -34.40um -27.85um -33.70um
paint via1
paint via2
paint via3

# in: metal4 strip into the top plate
box values -28.70um -34.55um -27.70um -29.00um
paint metal4

# vss: source to the guard ring, on to a via stack east of it
box values -23.97um -34.15um -21.00um -33.85um
paint metal1
box values -21.90um -34.50um -21.00um -33.60um
paint metal2
box values -21.80um -34.40um -21.10um -33.70um
paint via1
paint via2

# vss: metal3 strap up into the bottom plate
box values -22.00um -34.55um -20.90um -29.50um
paint metal3

# rst: lower gate contact down to a pad below the guard ring
box values -25.25um -36.40um -24.75um -34.37um
paint metal1

# label the ports on metal
box values -28.70um -32.50um -27.70um -31.50um
label in c metal4
port make 1
box values -25.25um -36.40um -24.75um -35.90um
label rst c metal1
port make 2
box values -22.60um -34.15um -22.20um -33.85um
label vss c metal1
port make 3

# write the GDS into the working folder
select top cell
puts "vt_int bbox (um): [box values]"
gds write vt_int.gds
quit -noprompt
