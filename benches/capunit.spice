* capunit_mim_m3: plate-to-plate capacitance and top-plate parasitic from a 1 MHz AC drive.
* TOP is driven; BOT returns through a 0 V source, so i(vbot) sees only the plate-to-plate
* capacitance and i(vtop) - i(vbot) is the top plate's capacitance to the substrate.
.lib @PDKLIB@ @CORNER@
.include @DUT@
.temp @TEMP@
Vtop top 0 dc 0 ac 1
Vbot bot 0 dc 0
Xdut top bot capunit_mim_m3
.control
ac lin 1 1meg 1meg
let w = 2*3.14159265358979*1e6
let cu = abs(imag(i(vbot))) / w
let ct = abs(imag(i(vtop))) / w
let cpar = ct - cu
echo "TEDAC c_unit $&cu"
echo "TEDAC c_top_par $&cpar"
.endc
.end
