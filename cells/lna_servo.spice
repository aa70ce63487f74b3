* lna_servo: integrating collector servo that holds col near 0.9 V through the load's gate

.subckt lna_servo col vg ibias start vb2 vdd vss

* tail mirror, 1:3 from ibias
* 60 uA a tail slews the gate capacitor at about 3 V/us, so the load is on within 1 us of the bias;
* W/L = 300/2 keeps the tails in weak inversion, so they still conduct with 0.2 V across them
xmbias ibias ibias vss vss sg13_hv_nmos w=100u l=2u ng=10 as=17p ad=17p ps=110u pd=110u
xmtail1 s1 ibias vss vss sg13_hv_nmos w=300u l=2u ng=30 as=51p ad=51p ps=330u pd=330u
xmtail2 s2 ibias vss vss sg13_hv_nmos w=300u l=2u ng=30 as=51p ad=51p ps=330u pd=330u

* input pair in weak inversion, so VGS stays near 0.65 V (0.73 V at ss_cold) and the sources
* sit high enough for the tails even with ref at 0.9 V
xmin mirror sense s1 vss sg13_hv_nmos w=300u l=0.5u ng=30 as=51p ad=51p ps=330u pd=330u
xmref drive ref s2 vss sg13_hv_nmos w=300u l=0.5u ng=30 as=51p ad=51p ps=330u pd=330u

* RF lowpass ahead of the pair
* Its corner near 6 MHz sits well above the loop's crossover, while a 150 MHz carrier on col reaches
* the gate 25 times smaller, so the pair stays linear and senses col's mean.
xrsense col sense vss rhigh w=0.5u l=6.08u
xcsense sense vss cap_cmim w=26u l=26u

* degeneration between the sources carries no DC
* At 0.2 V the tails' own output conductance (about 12 uS) is larger than 1/Rdeg, so Gm is near
* 15 uS. With 34 pF that puts the loop's unity gain near 1.5 MHz, so col looks inductive (and Cf
* gives a negative input conductance) only well below 10 MHz.
xrdeg s1 s2 vss rhigh w=0.5u l=335u

* mirror load, output on the reference side
* col above ref makes drive source current, which raises vg and lowers the load current
* L = 2 um for output resistance, since Gm ro sets how far col moves as vg spans the corners
xmdiode mirror mirror vdd vdd sg13_hv_pmos w=24u l=2u ng=2 as=4.08p ad=4.08p ps=26.7u pd=26.7u
xmout drive mirror vdd vdd sg13_hv_pmos w=24u l=2u ng=2 as=4.08p ad=4.08p ps=26.7u pd=26.7u

* reference at 0.7 vb2, about 0.88 V at every supply
* vb2 is VBE plus 0.42 V from the bias cell, so col stays 0.6 V below the 1.5 V VCE limit at 2.2 V
* with room for a -35 dBm carrier at 150 MHz, and ref stays at zero, which keeps the load off,
* until the bias is up
xrtop vb2 ref vss rhigh w=0.5u l=92u
xrbot ref vss vss rhigh w=0.5u l=214u

* lowpass into the load gate
* the 34 pF to vdd is the servo's integrating capacitor, and also holds the gate still at RF,
* because the load's Cgd would otherwise feed col back into the gate
xrlp drive vg vss rhigh w=1u l=15u
xclp1 vg vdd cap_cmim w=75u l=75u
xclp2 vg vdd cap_cmim w=75u l=75u
xclp3 vg vdd cap_cmim w=75u l=75u
xclp4 vg vdd cap_cmim w=75u l=75u

* load held off while start is high, so the array conducts before the load
* the NMOS can lift vg only to a threshold below vdd, which is enough to cut the load off
xmstart vdd start vg vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends lna_servo
