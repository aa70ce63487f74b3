* matched 3 dB T attenuator
.subckt dut p1 p2
ra p1 m {50*(sqrt(2)-1)/(sqrt(2)+1)}
rb m p2 {50*(sqrt(2)-1)/(sqrt(2)+1)}
rc m 0 {100*sqrt(2)}
.ends
