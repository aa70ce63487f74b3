* series 30 ohm then shunt 100 ohm at port 2
.subckt dut p1 p2
r1 p1 p2 30
r2 p2 0 100
.ends
