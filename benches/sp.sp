horizon-lna two-port S-parameters, 50 ohm ports, 100 kHz to 20 GHz
.include $ROOT/cells/lna.spice

* solver: KLU at 85 C, SPARSE below
* SPARSE 1.3 orders this matrix with heavy fill-in at 85 C: at ss_hot each of the deck's three
* DC operating points took about two minutes against 6 s with KLU, and the figures agreed to the
* printed digit. KLU has no absolute pivot threshold, and at tt it lost the DC operating point
* of 4 of 20 mismatch samples, which SPARSE finds.

* supply and ports
vsup vdd 0 dc {vdd}
vport1 src1 0 dc 0 ac 1
rport1 src1 p1 50
vport2 src2 0 dc 0 ac 0
rport2 src2 p2 50
* mode pins at the row's state: en 1 on, 0 powered down; lg 0 high gain, 1 low gain
.param en=1 lg=0
ben en 0 v={en}*v(vdd)
blg lg 0 v={lg}*v(vdd)
xdut p1 p2 vdd 0 en lg lna

.control
set num_threads=1
if $temp > 50
  option klu
end
set wr_singlescale
set wr_vecnames
op
let supply_current_ma = 1000*(-i(vsup))
print supply_current_ma

* port 1 driven
ac dec 40 100k 20g
wrdata sp1.txt v(p1) v(p2)

* port 2 driven
alter vport1 acmag=0
alter vport2 acmag=1
ac dec 40 100k 20g
wrdata sp2.txt v(p1) v(p2)
.endc
.end
