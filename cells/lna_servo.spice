* lna_servo: integrating collector servo that holds col at vdd/2 through the load's gate

.subckt lna_servo col vg ibias start vdd vss

* tail mirror, 1:1 from ibias
* W/L = 20/2 keeps both tails saturated with 0.15 V across them at ss_cold
xmbias ibias ibias vss vss sg13_hv_nmos w=20u l=2u ng=2 as=3.4p ad=3.4p ps=22u pd=22u
xmtail1 s1 ibias vss vss sg13_hv_nmos w=20u l=2u ng=2 as=3.4p ad=3.4p ps=22u pd=22u
xmtail2 s2 ibias vss vss sg13_hv_nmos w=20u l=2u ng=2 as=3.4p ad=3.4p ps=22u pd=22u

* input pair, near weak inversion, so VGS stays near 0.6 V and 2/gm is small against Rdeg
xmin mirror col s1 vss sg13_hv_nmos w=20u l=1u ng=2 as=3.4p ad=3.4p ps=22u pd=22u
xmref drive ref s2 vss sg13_hv_nmos w=20u l=1u ng=2 as=3.4p ad=3.4p ps=22u pd=22u

* degeneration between the sources carries no DC
* 200 kohm sets Gm near 5 uS, so the loop's unity gain stays near 3 MHz,
* a seventh of the collector pole
xrdeg s1 s2 vss rhigh w=0.5u l=67u

* mirror load, output on the reference side
* col above ref makes drive source current, which raises vg and lowers the load current
xmdiode mirror mirror vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmout drive mirror vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reference at vdd/2, 2.5 uA at 2 V
xrtop vdd ref vss rhigh w=0.5u l=135u
xrbot ref vss vss rhigh w=0.5u l=135u

* lowpass into the load gate
* the 17 pF to vdd is the servo's integrating capacitor, and also holds the gate still at RF,
* because the load's Cgd would otherwise feed col back into the gate
xrlp drive vg vss rhigh w=1u l=15u
xclp1 vg vdd cap_cmim w=75u l=75u
xclp2 vg vdd cap_cmim w=75u l=75u

* load held off while start is high, so the array conducts before the load
* the NMOS can lift vg only to a threshold below vdd, which is enough to cut the load off
xmstart vdd start vg vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends lna_servo
