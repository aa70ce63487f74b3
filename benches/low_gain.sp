horizon-lna in both gain states: S-parameters and noise, and what the attenuator costs in high gain
.include $ROOT/cells/lna.spice

* the amplifier as cells/lna.spice wires it, but without the input attenuator
.subckt lna_without_attenuator rfin rfout vdd vss en lg
xcin rfin in_plate vss lna_coupling
xlin in_plate in lna_inductor
xcore in col e2 vg vdd vss lna_core
xservo col in vg ibias start vb2 load_on asleep vdd vss lna_servo
xout e2 vb2 out collector_off vdd vss lna_output
xbias in vb2 ibias start en load_on asleep collector_off vdd vss lna_bias
xcout rfout out vss lna_coupling
.ends lna_without_attenuator

* supply and mode pins
* lg comes from a control source, so that one run takes both states
vsup vdd 0 dc {vdd}
vstate state 0 dc 0
ben en 0 v=v(vdd)
blg lg 0 v=v(state)*v(vdd)

* 50 ohm ports, noiseless, since the post script adds the source's 290 K noise itself
vport1 src1 0 dc 0 ac 1
rport1 src1 p1 50 noisy=0
vport2 src2 0 dc 0 ac 0
rport2 src2 p2 50 noisy=0
xdut p1 p2 vdd 0 en lg lna

vref1 refsrc1 0 dc 0 ac 1
rref1 refsrc1 r1 50 noisy=0
vref2 refsrc2 0 dc 0 ac 0
rref2 refsrc2 r2 50 noisy=0
xref r1 r2 vdd 0 en lg lna_without_attenuator

.control
set num_threads=1
* solver: KLU at 85 C for the operating point and the AC runs, SPARSE for every .noise run
* SPARSE 1.3 orders this matrix with heavy fill-in at 85 C, and each DC operating point at ss_hot
* took about two minutes, against seconds with KLU. KLU does not serve .noise, so the AC runs
* of both states come first and the noise runs last.
if $temp > 50
  option klu
end
set wr_singlescale
set wr_vecnames
op
let supply_current_ma = 1000*(-i(vsup))/2
print supply_current_ma

* high gain, and the amplifier without its attenuator
ac dec 40 100k 20g
wrdata high1.txt v(p1) v(p2) v(r1) v(r2)
alter vport1 acmag=0
alter vref1 acmag=0
alter vport2 acmag=1
alter vref2 acmag=1
ac dec 40 100k 20g
wrdata high2.txt v(p1) v(p2) v(r1) v(r2)

* low gain
alter vstate dc=1
alter vport2 acmag=0
alter vport1 acmag=1
ac dec 40 100k 20g
wrdata low1.txt v(p1) v(p2)
alter vport1 acmag=0
alter vport2 acmag=1
ac dec 40 100k 20g
wrdata low2.txt v(p1) v(p2)

* noise, from port 1 to port 2: low gain, then high gain and the amplifier without its attenuator
option sparse
noise v(p2) vport1 dec 40 100meg 2.5g
setplot previous
wrdata low_noise.txt inoise_spectrum
alter vstate dc=0
noise v(p2) vport1 dec 40 100meg 2.5g
setplot previous
wrdata high_noise.txt inoise_spectrum
noise v(r2) vref1 dec 40 100meg 2.5g
setplot previous
wrdata reference_noise.txt inoise_spectrum
.endc
.end
