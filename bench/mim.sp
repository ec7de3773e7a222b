* mim: capacitance of the kit's MIM capacitor at the corner, a large unit and an offset DAC unit

* ======================================================================
* mim.sp  MIM area density and edge at the corner
* ======================================================================

.include ../cir/sc_values.sp

* The large unit is drawn for 1 pF at 1.5 fF/um2, the small one as the
* offset DAC unit, so that the two together separate the area term from
* the edge term.
.param side_large = {sqrt(1p/1.5e-3)*1e6}
.param side_unit  = {odac_side}

* ---------------------------------------------------------------- source
* 1 V at 1 MHz through 1 kOhm, the ammeters on the bottom plates
vac   in   0 dc 0 ac 1
rsl   in   al 1k
rsu   in   au 1k

xcl   al   bl cap_cmim w={side_large*1u} l={side_large*1u}
xcu   au   bu cap_cmim w={side_unit*1u}  l={side_unit*1u}
vml   bl   0 0
vmu   bu   0 0

.csparam side_large_um = {side_large}
.csparam side_unit_um  = {side_unit}

.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2*pi*real(frequency)
let c_large = imag(i(vml)/v(al))/w
let c_unit  = imag(i(vmu)/v(au))/w
echo "c_large_f = $&c_large"
echo "c_unit_f = $&c_unit"
echo "side_large_um = $&side_large_um"
echo "side_unit_um = $&side_unit_um"
.endc
.end
