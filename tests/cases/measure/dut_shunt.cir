* shunt 2 pF capacitor
.subckt dut p1 p2
vthrough p1 p2 dc 0
c1 p1 0 2p
.ends
