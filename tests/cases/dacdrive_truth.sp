* dacdrive truth table: each enable at the four settings of phi2's complement and the held bit, at one op point each

xdrv vdd 0 phi2b y yb d1 d1b d0 d0b dacdrive
vphi2b phi2b 0 {phi2b}
vy y 0 {bit}
vyb yb 0 {vdd - bit}
vdd vdd 0 {vdd}

.control
op
echo "d1 = $&v(d1)"
echo "d1b = $&v(d1b)"
echo "d0 = $&v(d0)"
echo "d0b = $&v(d0b)"
.endc
.end
