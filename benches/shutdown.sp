dawnbuck shut down: en low, clk running, no load
.include circuits/dawnbuck.spice
.include benches/board.inc
.param iload=0 light=0 en_start=0 en_level=0

.control
save i(vpin) i(vdin)
tran 2n 4u 0 2n
meas tran ipin avg i(vpin) from=2u to=4u
meas tran idda avg i(vdin) from=2u to=4u
let ishut = (ipin + idda)*1e6
let ipin_ua = ipin*1e6
let idda_ua = idda*1e6
echo "pvin_ua = $&ipin_ua"
echo "vdda_ua = $&idda_ua"
echo "current_ua = $&ishut"
.endc
.end
