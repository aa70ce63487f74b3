* lna_atten: switched 7 dB pi attenuator at the input pad, in the path while lg is high

.subckt lna_atten a b lg vdd vss

* a is the pad, b the coupling capacitor's bottom plate. Both sit at 0 V, so every switch has
* the whole supply as its gate drive. The array's VBE is the port voltage, so only less voltage at
* the port raises the input intercept; this section takes 7 dB off it in low gain and keeps 50 ohm
* towards the source, so the match holds in both states.

* series arm, 44.8 ohm, shorted in high gain
* The switch is 1500 um wide for about 2 ohm at ss_hot and 1.8 V, which costs about 0.17 dB of
* high-gain noise figure; its junctions add about 0.5 pF on either side, which the input coil absorbs.
xrser a b vss rppd w=20u l=3.18u
xmser a gser b vss sg13_hv_nmos w=700u l=0.45u ng=2 as=238p ad=133p ps=1401.4u pd=700.76u

* shunt arms, 130.7 ohm with their switches, on in low gain
* 300 um switches, about 7 ohm at tt and 10 ohm at ss_hot, small against the resistors, and about
* 0.1 pF each when off in high gain
xrsha a sha vss rppd w=10u l=3.97u
xmsha sha gsh vss vss sg13_hv_nmos w=100u l=0.45u ng=2 as=34p ad=19p ps=201.36u pd=100.76u
xrshb b shb vss rppd w=10u l=3.97u
xmshb shb gsh vss vss sg13_hv_nmos w=100u l=0.45u ng=2 as=34p ad=19p ps=201.36u pd=100.76u

* gate feeds
* 20k into each gate lets the gates follow the channel at RF, so the switches' gate capacitance
* does not load the path; with about 3 pF of gate the edges take about 60 ns, well inside the 1 us
* that a mode change may take
xrgser lgb gser vss rhigh w=0.5u l=6.08u
xrgsh lgi gsh vss rhigh w=0.5u l=6.08u

* DC path for b while both shunt arms are off, 20k, 0.01 dB of noise figure
xrdc b vss vss rhigh w=0.5u l=6.08u

* lg buffer: the pin sees one small gate, and the two gate nets get clean rail-to-rail edges
xminv1p lgb lg vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xminv1n lgb lg vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminv2p lgi lgb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xminv2n lgi lgb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends lna_atten
