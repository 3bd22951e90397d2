vastouch power: the whole macro, sequencer as the kit's transistors, C_t = 5 pF
* Average power over the first whole frame after wake, from VDDA, from the bias
* pin's source and from VCCD (scripts/vtmeasure.py power). The sequencer is its
* sky130_fd_sc_hd gate netlist (build/vt_seq.spice, made by `make seq`) at
* transistor level; the clock comes through 1 kOhm with 3 ns edges.
.include $ROOT/spice/vastouch.spice
.include $ROOT/build/vt_seq.spice
.include $ROOT/benches/world.spice
* typical trim 8 = 1000
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vclk clk_s 0 PULSE(0 {vccd} 0.5u 3n 3n 497n 1u)
Rclk clk_s clk 1k
Vpd pd_s 0 PWL(0 {vccd} 2u {vccd} 2.003u 0)
Rpd pd_s pd 1k
Rtr3 trim3 vccd 10k
Rtr2 trim2 0 10k
Rtr1 trim1 0 10k
Rtr0 trim0 0 10k
Xline sense far vt_line
Ct far 0 5p
Vddb vddb 0 {vdd}
Xbias vddb ibias_s vt_bias_src
Vbias ibias_s ibias 0
Xdut vdda vccd 0 sense ibias clk pd trim3 trim2 trim1 trim0 code3 code2 code1 code0
+ valid vastouch
Cc3 code3 0 20f
Cc2 code2 0 20f
Cc1 code1 0 20f
Cc0 code0 0 20f
Cv valid 0 20f
.tran 20n 218u 0 100n
.options reltol=1e-3
* reltol 1e-3 here, not the project's 1e-4: the sequencer's 1,700 transistors
* took 14 s a clock at 1e-4 against 4.3 s at 1e-3 (16 us, typical, loaded
* machine); an average current needs no more
.save i(vdda) i(vccd) i(vbias) v(xdut.cmp) v(code3) v(code0) v(valid)
.control
set wr_singlescale
set wr_vecnames
* run once here: the co-simulated Icarus image can't be run twice
run
wrdata power.dat i(vdda) i(vccd) i(vbias) v(xdut.cmp)
quit
.endc
.end
