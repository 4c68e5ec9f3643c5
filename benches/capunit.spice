* capunit_mim_m3: unit capacitance from a 1 MHz AC current, TOP driven, BOT at ground
.lib @PDKLIB@ @CORNER@
.include @DUT@
.temp @TEMP@
Vtop top 0 dc 0 ac 1
Xdut top 0 capunit_mim_m3
.control
ac lin 1 1meg 1meg
let cu = abs(imag(i(vtop))) / (2*3.14159265358979*1e6)

echo "TEDAC c_unit $&cu"
quit
.endc
.end
