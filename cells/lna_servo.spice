* lna_servo: integrating collector servo that holds col at vdd/2 through the load's gate

.subckt lna_servo col vg ibias start vdd vss

* tail mirror, 1:3 from ibias
* 60 uA a tail slews the 68 pF gate capacitor at about 0.9 V/us, so the load is on within 1 us
* of the bias; W/L = 60/2 keeps the tails saturated with 0.15 V across them at ss_cold
xmbias ibias ibias vss vss sg13_hv_nmos w=20u l=2u ng=2 as=3.4p ad=3.4p ps=22u pd=22u
xmtail1 s1 ibias vss vss sg13_hv_nmos w=60u l=2u ng=6 as=10.2p ad=10.2p ps=66u pd=66u
xmtail2 s2 ibias vss vss sg13_hv_nmos w=60u l=2u ng=6 as=10.2p ad=10.2p ps=66u pd=66u

* input pair, near weak inversion, so VGS stays near 0.6 V and 2/gm is small against Rdeg
xmin mirror col s1 vss sg13_hv_nmos w=60u l=1u ng=6 as=10.2p ad=10.2p ps=66u pd=66u
xmref drive ref s2 vss sg13_hv_nmos w=60u l=1u ng=6 as=10.2p ad=10.2p ps=66u pd=66u

* degeneration between the sources carries no DC
* 400 kohm between the sources carries no DC and sets the differential gain while the tails
* stay saturated; near their triode edge the tails' own resistance takes over
xrdeg s1 s2 vss rhigh w=0.5u l=134u

* mirror load, output on the reference side
* col above ref makes drive source current, which raises vg and lowers the load current
* L = 2 um for output resistance, since Gm ro sets how far col moves as vg spans the corners
xmdiode mirror mirror vdd vdd sg13_hv_pmos w=24u l=2u ng=2 as=4.08p ad=4.08p ps=26.7u pd=26.7u
xmout drive mirror vdd vdd sg13_hv_pmos w=24u l=2u ng=2 as=4.08p ad=4.08p ps=26.7u pd=26.7u

* reference at vdd/2, 2.5 uA at 2 V
xrtop vdd ref vss rhigh w=0.5u l=135u
xrbot ref vss vss rhigh w=0.5u l=135u

* lowpass into the load gate
* the 68 pF to vdd is the servo's integrating capacitor: it puts the loop's unity gain near
* 2 MHz, so col looks inductive (and Cf gives a negative input conductance) only well below
* 10 MHz; it also holds the gate still at RF against the load's Cgd
xrlp drive vg vss rhigh w=1u l=15u
xclp1 vg vdd cap_cmim w=75u l=75u
xclp2 vg vdd cap_cmim w=75u l=75u
xclp3 vg vdd cap_cmim w=75u l=75u
xclp4 vg vdd cap_cmim w=75u l=75u
xclp5 vg vdd cap_cmim w=75u l=75u
xclp6 vg vdd cap_cmim w=75u l=75u
xclp7 vg vdd cap_cmim w=75u l=75u
xclp8 vg vdd cap_cmim w=75u l=75u

* load held off while start is high, so the array conducts before the load
* the NMOS can lift vg only to a threshold below vdd, which is enough to cut the load off
xmstart vdd start vg vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends lna_servo
