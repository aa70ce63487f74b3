* series 30 ohm resistor
.subckt dut p1 p2
r1 p1 p2 30
.ends
