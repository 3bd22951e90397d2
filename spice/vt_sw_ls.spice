* vt_sw_ls: level shifter VCCD -> VDDA
* Level shifter: VCCD-side inverter for the complement, cross-coupled pMOS on
* VDDA with thick nMOS pull-downs. o follows in, ob is its complement.
.subckt vt_sw_ls vdda vccd vss in o ob
* VCCD inverter: thick oxide; the pMOS is twice the nMOS for a near-centred
* trip at 1.62 V, where only 0.5-0.6 V of overdrive is left on either side.
XMIN inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP inb in vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-downs: wide nMOS, 140 uA at VGS = 1.62 V (ss, -40 C) against 20 uA of pMOS
XMN1 ob in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 o inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled pMOS: L = 2 limits each to about 20 uA at VSG = 3.6 V, still
* pulls a 10 fF node up in a few ns at 2.7 V
XMP1 ob o vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 o ob vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire from the VCCD side and between the latch nodes
Cw_inb inb vss 2f
Cw_o o vss 3f
Cw_ob ob vss 3f
.ends vt_sw_ls
