* two-port S-parameter testbench, both ports driven in turn
.include dut.cir

v1 s1 0 dc 0 ac 1
v2 s2 0 dc 0 ac 0
r1 s1 p1 50
r2 s2 p2 50
xdut p1 p2 dut

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 100k 20g
wrdata sp1.txt v(p1) v(p2)
alter v1 acmag = 0
alter v2 acmag = 1
ac dec 20 100k 20g
wrdata sp2.txt v(p1) v(p2)
.endc
.end
