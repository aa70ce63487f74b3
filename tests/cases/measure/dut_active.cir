* transconductances both ways between two 50 ohm shunts, potentially unstable
.subckt dut p1 p2
ra p1 0 50
rb p2 0 50
gforward p2 0 p1 0 0.2
greverse p1 0 p2 0 0.05
.ends
