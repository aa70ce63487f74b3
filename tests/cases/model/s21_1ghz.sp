horizon-lna model: S21 at 1 GHz between 50 ohm ports
.control
pre_osdi lna.osdi
.endc
.include lna_fit.model
ndut p1 p2 0 lna_fit
vport src 0 dc 0 ac 1
rport1 src p1 50
rport2 p2 0 50
.control
set num_threads=1
ac lin 1 1g 1g
let s21 = 2*v(p2)
print real(s21) imag(s21)
.endc
.end
