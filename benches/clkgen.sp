* clkgen: non-overlap, lead of the early phases and the bootstrap's late complement, from a 10.24 MHz CLK

* Each output carries the modulator's load on it: the gates of the switches it drives and their wiring.
.param edge=0.2n
.csparam half={vdd/2}

xck vdd 0 clk phi1 phi1b phi1e phi1db phi2 phi2b phi2e clkgen
vclk clk 0 pulse(0 {vdd} 5n {edge} {edge} 48.628125n 97.65625n)
cphi1 phi1 0 60f
cphi1b phi1b 0 40f
cphi1e phi1e 0 20f
cphi1db phi1db 0 20f
cphi2 phi2 0 60f
cphi2b phi2b 0 40f
cphi2e phi2e 0 20f

vdd vdd 0 {vdd}

.control
tran 0.01n 300n

* EDGES of the second full period, after the start-up of the first
meas tran clk_rise when v(clk)=$&half rise=2
meas tran phi1_rise when v(phi1)=$&half rise=2
meas tran phi1_fall when v(phi1)=$&half fall=2
meas tran phi2_rise when v(phi2)=$&half rise=2
meas tran phi2_fall when v(phi2)=$&half fall=2
meas tran phi2_fall3 when v(phi2)=$&half fall=3
meas tran phi1e_fall when v(phi1e)=$&half fall=2
meas tran phi2e_fall when v(phi2e)=$&half fall=2
meas tran phi1db_fall when v(phi1db)=$&half fall=2
meas tran phi1db_rise when v(phi1db)=$&half rise=2
meas tran phi1b_fall when v(phi1b)=$&half fall=2
meas tran phi1b_rise when v(phi1b)=$&half rise=2

* The least of two readings is (a + b - |a - b|) / 2, so that a reading that is missing leaves it undefined.
let gap12 = 1e9 * (phi2_rise - phi1_fall)
let gap21 = 1e9 * (phi1_rise - phi2_fall)
let gap_ns = (gap12 + gap21 - abs(gap12 - gap21)) / 2
let lead1 = 1e9 * (phi1_fall - phi1e_fall)
let lead2 = 1e9 * (phi2_fall - phi2e_fall)
let lead_ns = (lead1 + lead2 - abs(lead1 - lead2)) / 2
let late_on = 1e9 * (phi1db_fall - phi1_rise)
let late_off = 1e9 * (phi1db_rise - phi1_fall)
let late_ns = (late_on + late_off - abs(late_on - late_off)) / 2
let delay_ns = 1e9 * (phi1_rise - clk_rise)
let width_ns = 1e9 * (phi1_fall - phi1_rise)
let width2_ns = 1e9 * (phi2_fall3 - phi2_rise)
let skew_on_ns = 1e9 * (phi1b_fall - phi1_rise)
let skew_off_ns = 1e9 * (phi1b_rise - phi1_fall)
echo "gap12_ns = $&gap12"
echo "gap21_ns = $&gap21"
echo "gap_ns = $&gap_ns"
echo "lead1_ns = $&lead1"
echo "lead2_ns = $&lead2"
echo "lead_ns = $&lead_ns"
echo "late_on_ns = $&late_on"
echo "late_off_ns = $&late_off"
echo "late_ns = $&late_ns"
echo "delay_ns = $&delay_ns"
echo "width1_ns = $&width_ns"
echo "width2_ns = $&width2_ns"
echo "skew_on_ns = $&skew_on_ns"
echo "skew_off_ns = $&skew_off_ns"
.endc
.end
