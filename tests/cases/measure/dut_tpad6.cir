* matched 6 dB T attenuator
.subckt dut p1 p2
ra p1 m {50/3}
rb m p2 {50/3}
rc m 0 {200/3}
.ends
