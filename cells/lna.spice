* lna: horizon-lna top level, wiring only

* en high: amplifier on; en low: every bias current off
* lg high: low gain, the input attenuator in the path
.subckt lna rfin rfout vdd vss en lg
xatt rfin pad lg vdd vss lna_atten
xcin pad in_plate vss lna_coupling
xlin in_plate in lna_inductor
xcore in col e2 vg vdd vss lna_core
xservo col in vg ibias start vb2 load_on asleep vdd vss lna_servo
xout e2 vb2 out collector_off vdd vss lna_output
xbias in vb2 ibias start en load_on asleep collector_off vdd vss lna_bias
xcout rfout out vss lna_coupling
.ends lna
