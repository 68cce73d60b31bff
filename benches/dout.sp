* dout: DOUT setup and hold against the falling edge of CLK, the clock generator strobing the comparator

* The input alternates between +1 mV and -1 mV, changed in phi2, so DOUT toggles every period with the
* slowest decision. DOUT drives 100 fF. Setup is from DOUT crossing mid-supply to CLK falling in the same
* period, hold from that CLK edge to DOUT's next crossing.
.param edge=0.2n
.csparam half={vdd/2}

xck vdd 0 clk phi1 phi1b phi1e phi1db phi2 phi2b phi2e clkgen
xcmp vdd 0 inp inn phi1 y yb dout comparator
cdout dout 0 100f
cphi1b phi1b 0 40f
cphi1e phi1e 0 20f
cphi1db phi1db 0 20f
cphi2 phi2 0 60f
cphi2b phi2b 0 40f
cphi2e phi2e 0 20f
cy y 0 10f
cyb yb 0 10f

vclk clk 0 pulse(0 {vdd} 5n {edge} {edge} 48.628125n 97.65625n)
* +1 mV for the decisions of periods 0, 2 and 4, -1 mV for 1 and 3, each switched 20 ns after CLK falls
vdiff diff 0 pwl(0 1m 73.828125n 1m 74.828125n -1m 171.484375n -1m 172.484375n 1m 269.140625n 1m 270.140625n -1m
+ 366.796875n -1m 367.796875n 1m)
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5
vcm cm 0 {vdd/2}

vdd vdd 0 {vdd}

.control
tran 0.02n 460n

* CLK rises at 5 ns + k T and falls 48.83 ns later; DOUT rises in period 2 and falls in period 3
meas tran fall2 when v(clk)=$&half fall=1 td=200n
meas tran fall3 when v(clk)=$&half fall=1 td=298n
meas tran dout2 when v(dout)=$&half cross=1 td=200n
meas tran dout3 when v(dout)=$&half cross=1 td=298n
meas tran dout4 when v(dout)=$&half cross=1 td=395n
let setup2 = 1e9 * (fall2 - dout2)
let setup3 = 1e9 * (fall3 - dout3)
let hold2 = 1e9 * (dout3 - fall2)
let hold3 = 1e9 * (dout4 - fall3)
* the least of two as (a + b - |a - b|) / 2, undefined where a reading is missing
let setup_ns = (setup2 + setup3 - abs(setup2 - setup3)) / 2
let hold_ns = (hold2 + hold3 - abs(hold2 - hold3)) / 2
echo "setup_high_ns = $&setup2"
echo "setup_low_ns = $&setup3"
echo "hold_high_ns = $&hold2"
echo "hold_low_ns = $&hold3"
echo "setup_ns = $&setup_ns"
echo "hold_ns = $&hold_ns"
.endc
.end
