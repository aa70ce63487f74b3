* lna_output: common-base output stage with the resistive output match

.subckt lna_output e2 vb2 out collector_off vdd vss

* common-base group, 20 Nx=1 units: 450 uA each keeps re2/20 near 1.4 ohm
* and the group's collector capacitance near 0.1 pF
xq01 out vb2 e2 vss npn13G2 Nx=1
xq02 out vb2 e2 vss npn13G2 Nx=1
xq03 out vb2 e2 vss npn13G2 Nx=1
xq04 out vb2 e2 vss npn13G2 Nx=1
xq05 out vb2 e2 vss npn13G2 Nx=1
xq06 out vb2 e2 vss npn13G2 Nx=1
xq07 out vb2 e2 vss npn13G2 Nx=1
xq08 out vb2 e2 vss npn13G2 Nx=1
xq09 out vb2 e2 vss npn13G2 Nx=1
xq10 out vb2 e2 vss npn13G2 Nx=1
xq11 out vb2 e2 vss npn13G2 Nx=1
xq12 out vb2 e2 vss npn13G2 Nx=1
xq13 out vb2 e2 vss npn13G2 Nx=1
xq14 out vb2 e2 vss npn13G2 Nx=1
xq15 out vb2 e2 vss npn13G2 Nx=1
xq16 out vb2 e2 vss npn13G2 Nx=1
xq17 out vb2 e2 vss npn13G2 Nx=1
xq18 out vb2 e2 vss npn13G2 Nx=1
xq19 out vb2 e2 vss npn13G2 Nx=1
xq20 out vb2 e2 vss npn13G2 Nx=1

* emitter and collector resistors, 20 um wide for 9 mA
* Re = 47 ohm puts Ve2 near 0.42 V, so vce2 stays under 1.5 V at 2.2 V and above 0.6 V at 1.8 V
xre e2 vss vss rppd w=20u l=3.35u
* Rc = 68 ohm with the header: S21 from Rc || 50 and S22 still near -10 dB with Rc at its high corner
xrc supply out vss rppd w=20u l=4.76u

* collector supply header, off while en is low
* 3000 um for about 2.7 ohm at tt (3.9 ohm at ss_hot), taken off Rc. The clamp holds out low
* while the header is off, so stage 2 never wakes with its collector at vdd.
xmheader supply collector_off vdd vdd sg13_hv_pmos w=3000u l=0.45u ng=150 as=510p ad=510p ps=3300u pd=3300u
xmclamp supply collector_off vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* base decoupling, 17 pF: about 62 ohm at 150 MHz, which beta(f) divides to well under Ze2
* It is split 10 pF to vdd and 7 pF to vss, so vb2 takes about 0.59 of a fast supply edge in
* either direction once the start-up divider is off, and stage 2 stays inside its VCE bounds.
xcb1 vb2 vdd cap_cmim w=57.5u l=57.5u   ; 5 pF, with xcb2 the 10 pF to vdd
xcb2 vb2 vdd cap_cmim w=57.5u l=57.5u   ; 5 pF
xcb3 vb2 vss cap_cmim w=68u l=68u         ; 7 pF to vss

* wire estimate
cwire_out out vss 40f
.ends lna_output
