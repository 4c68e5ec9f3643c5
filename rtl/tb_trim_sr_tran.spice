* tb_trim_sr_tran.spice -- TEDAC transistor-level write-and-read pattern test
* of the trim_sr shift register and shadow latches (sky130_fd_sc_hd cells,
* kit transistor models).  Template filled by tedac/bench/patterns.py (plain
* string substitution of the placeholders, written <NAME> here):
*   <PDKLIB>   combined/sky130.lib.spice     <CORNER>  tt|ss|ff|sf|fs
*   <KITSPICE> kit cell spice                <DUT>     trim_sr subcircuit
*              (rtl/net2spice.py gate netlist, or an extracted netlist
*              renamed to trim_sr with the ports rst_n sclk sdi sld sdo
*              cfg_0..cfg_17 VPWR VGND)
*   <VDD> supply   <TEMP> degC   <TSTOP> end of the transient (s)
*   <STIM>    PWL sources Vrst/Vsclk/Vsdi/Vsld for the words to write
*   <SAMPLES> meas/echo lines: `meas tran NAME find v(NODE) at=T` and
*             `echo "TEDAC NAME $&NAME"`, one pair per sample
* Sample names (tedac/bench/patterns.py): sdo_<n>_<i>, hold_<n>_<k>,
* load_<n>_<k>, reset_<k>; the Python side decides the bits (> VDD/2) and
* compares them with the words written.
.lib @PDKLIB@ @CORNER@
.include @KITSPICE@
.include @DUT@
.temp @TEMP@
.param vdd=@VDD@

Vdd vpwr 0 {vdd}
@STIM@

* DUT pins in the canonical order of tedac/bench/patterns.py bench_dut(): the
* aliased field ports (dly_code, thr_code, ...) are the cfg nets and are not
* pins of the extracted cell, so only cfg_k is connected
Xdut rst_n sclk sdi sld sdo
+ cfg_0 cfg_1 cfg_2 cfg_3 cfg_4 cfg_5 cfg_6 cfg_7 cfg_8 cfg_9
+ cfg_10 cfg_11 cfg_12 cfg_13 cfg_14 cfg_15 cfg_16 cfg_17 vpwr 0 trim_sr
* loads: a few fF of wiring into the analog blocks, a next-channel sdi
Cl0 cfg_0 0 5f
Cl1 cfg_1 0 5f
Cl2 cfg_2 0 5f
Cl3 cfg_3 0 5f
Cl4 cfg_4 0 5f
Cl5 cfg_5 0 5f
Cl6 cfg_6 0 5f
Cl7 cfg_7 0 5f
Cl8 cfg_8 0 5f
Cl9 cfg_9 0 5f
Cl10 cfg_10 0 5f
Cl11 cfg_11 0 5f
Cl12 cfg_12 0 5f
Cl13 cfg_13 0 5f
Cl14 cfg_14 0 5f
Cl15 cfg_15 0 5f
Cl16 cfg_16 0 5f
Cl17 cfg_17 0 5f
Clsdo sdo 0 10f

* the PWL corners are breakpoints; between edges nothing moves: 5 ns max step
* KLU: 15x faster than Sparse 1.3 on the RC-extracted netlist, the same on gates
.options klu
.tran 5n @TSTOP@ 0 5n
.control
set noaskquit
run
@SAMPLES@
echo "TEDAC trim_sr_tran done"
quit
.endc

.end
