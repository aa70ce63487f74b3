* lna_atten: switched 7 dB pi attenuator at the input pad, in the path while lg is high

.subckt lna_atten a b lg vdd vss

* a is the pad, b the coupling capacitor's bottom plate. Both sit at 0 V, so every switch has
* the whole supply as its gate drive. The array's VBE is the port voltage, so only less voltage at
* the port raises the input intercept; this section takes 7 dB off it in low gain and keeps 50 ohm
* towards the source, so the match holds in both states.

* series arm, 44.8 ohm, shorted in high gain
* The switch costs high-gain noise two ways: its on-resistance (2.8 ohm at tt, about 4.4 at ss_hot)
* and the loss of its channel and junctions to the substrate, which grows with frequency and with
* the number of fingers. 700 um in two long fingers loses 0.26 dB at 150 MHz and 0.42 dB at 2 GHz
* at tt; wider switches lose less at low frequency but more at 2 GHz and load the match.
xrser a b vss rppd w=20u l=3.18u
xmser a gser b vss sg13_hv_nmos w=700u l=0.45u ng=2 as=238p ad=133p ps=1401.4u pd=700.76u

* shunt arms, 130.7 ohm with their switches, on in low gain
* 100 um switches, about 21 ohm at tt, taken off the resistors, and under 0.1 pF each when off
* in high gain
xrsha a sha vss rppd w=10u l=3.97u
xmsha sha gsh vss vss sg13_hv_nmos w=100u l=0.45u ng=2 as=34p ad=19p ps=201.36u pd=100.76u
xrshb b shb vss rppd w=10u l=3.97u
xmshb shb gsh vss vss sg13_hv_nmos w=100u l=0.45u ng=2 as=34p ad=19p ps=201.36u pd=100.76u

* gate feeds
* 20k into each gate lets the gates follow the channel at RF, so the switches' gate capacitance
* does not load the path.
xrgser lgb_slow gser vss rhigh w=0.5u l=6.08u
xrgsh lgi_slow gsh vss rhigh w=0.5u l=6.08u

* DC path for b while both shunt arms are off, 20k, 0.01 dB of noise figure
xrdc b vss vss rhigh w=0.5u l=6.08u

* lg buffer
* The pin sees one small gate. The switches' overlap charge reaches the array's base through the
* coupling capacitor, and with the gates driven hard a 1 ns lg edge dipped VBE by 1.7 mV and kicked
* col by 0.17 V. The last stage is therefore weak, about 10 uA into each gate, so the gates ramp
* over about 0.3 us. A 200k gate resistor did the same, but ngspice then lost the DC operating
* point of some mismatch samples and slowed five times at ss_hot.
xminv1p lgb lg vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xminv1n lgb lg vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminv2p lgi lgb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xminv2n lgi lgb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmslowserp lgb_slow lgi vdd vdd sg13_hv_pmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmslowsern lgb_slow lgi vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmslowshp lgi_slow lgb vdd vdd sg13_hv_pmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmslowshn lgi_slow lgb vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lna_atten
