* lna_servo: integrating collector servo that holds col's mean near 0.9 V through the load's gate

.subckt lna_servo col in vg ibias start vb2 load_on asleep vdd vss

* tail mirror, 1:3 from ibias
* 60 uA a tail slews the gate capacitor at about 1.8 V/us once the preset lets go;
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
* 15 uS. With 34 pF and col's 0.3 kohm that puts the loop's crossover at 0.5 to 0.9 MHz. Raising
* Gm or cutting the capacitor would bring back the negative input resistance that R_col removes.
xrdeg s1 s2 vss rhigh w=0.5u l=335u

* mirror load, output on the reference side
* col above ref makes drive source current, which raises vg and lowers the load current
* L = 2 um for output resistance, since Gm ro sets how far col moves as vg spans the corners
xmdiode mirror mirror vdd vdd sg13_hv_pmos w=24u l=2u ng=2 as=4.08p ad=4.08p ps=26.7u pd=26.7u
xmout drive mirror vdd vdd sg13_hv_pmos w=24u l=2u ng=2 as=4.08p ad=4.08p ps=26.7u pd=26.7u

* reference at 0.7 vb2, about 0.88 V at every supply
* vb2 is VBE plus 0.42 V from the bias cell, so col stays 0.6 V below the 1.5 V VCE limit at 2.2 V
* with room for a -30 dBm carrier at 150 MHz
* The divider is low (35k) and decoupled by 1 pF, because drive's swing at the preset's release
* otherwise reached ref through xmref's gate capacitance and lifted it 0.29 V for 0.1 us, and col
* followed. At 35 ns it still follows vb2 well ahead of the servo.
xrtop vb2 ref vss rhigh w=0.5u l=18.4u
xrbot ref vss vss rhigh w=0.5u l=42.8u
xcref ref vss cap_cmim w=26u l=26u

* lowpass into the load gate
* the 34 pF to vdd is the servo's integrating capacitor, and also holds the gate still at RF,
* because the load's Cgd would otherwise feed col back into the gate
xrlp drive vg vss rhigh w=1u l=15u
xclp1 vg vdd cap_cmim w=75u l=75u
xclp2 vg vdd cap_cmim w=75u l=75u
xclp3 vg vdd cap_cmim w=75u l=75u
xclp4 vg vdd cap_cmim w=75u l=75u

* load preset at start-up
* While preset is high the load's gate is tied to a 1:20 replica of the load, whose drain sinks
* four array units on the array's own base and 90 uA from the tail mirror. The load then carries the
* array's current plus 1.8 mA into R_col as both come up, so col rises once to about 0.73 V and the
* array never sits saturated behind a load still held off. The replica's drain sits near col, so
* its VSD matches the load's. As the array's base rises, vg's 34 pF discharges into rep at up to
* 80 uA, and that comes off the surplus, so the surplus must stay larger than it.
xmrep rep rep vdd vdd sg13_hv_pmos w=50u l=0.45u ng=2 as=8.5p ad=8.5p ps=50.68u pd=50.68u   ; 1:20 of the load
xqrep1 rep in vss vss npn13G2 Nx=1           ; 4 of the array's 80 units
xqrep2 rep in vss vss npn13G2 Nx=1
xqrep3 rep in vss vss npn13G2 Nx=1
xqrep4 rep in vss vss npn13G2 Nx=1
xmrepsink rep ibias vss vss sg13_hv_nmos w=450u l=2u ng=45 as=76.5p ad=76.5p ps=495u pd=495u   ; 4.5 x ibias, 0.73 V in R_col, under col's settled value
* the pass gate is wide, because vg's 34 pF must follow the replica within a few ns
xmpassn rep preset vg vss sg13_hv_nmos w=200u l=0.45u ng=20 as=34p ad=34p ps=220u pd=220u   ; carries it alone near vg 0.5 to 0.9 V at 1.8 V
xmpassp rep presetb vg vdd sg13_hv_pmos w=100u l=0.45u ng=10 as=17p ad=17p ps=110u pd=110u

* preset held about 1 us after the start flag falls, until the array's base has settled
* The hold node is charged while start is high and then discharged by 1.5 uA from the tail mirror,
* so the delay follows a current rather than a weak device's corner. Its capacitor goes to vdd, so
* hold stays at vdd through the ramp and falls vdd/2 in about 1.3 us.
xmstartnp startn start vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmstartnn startn start vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmholdup hold startn vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmholdsink hold ibias vss vss sg13_hv_nmos w=7.5u l=2u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u   ; 1.5 uA, 0.075 of ibias
xchold hold vdd cap_cmim w=36u l=36u          ; 2 pF, 0.75 V/us
xmpresetbp presetb hold vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpresetbn presetb hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpresetp preset presetb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpresetn preset presetb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down
* vg goes to vdd within a few ns of en falling, ahead of the array's bias, so col never rises
* while the array conducts. hold is clamped because nothing else drives it with the bias off.
xmloadoff vg load_on vdd vdd sg13_hv_pmos w=100u l=0.45u ng=5 as=17p ad=17p ps=110u pd=110u   ; 34 pF within 10 ns
xmholdoff hold asleep vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lna_servo
