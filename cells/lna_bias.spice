* lna_bias: constant-gm bias with start-up for horizon-lna

.subckt lna_bias in vb2 ibias start en load_on asleep collector_off vdd vss

* enable sequence, 2.2 V
* en falling: load_on drops within a few ns, so the load's gate reaches vdd within 10 ns and stage
* 2's header opens within 20 ns; asleep rises about 45 ns after en (5 uA from the flag mirror into
* 0.15 pF), and only then do the mirror gates, the start-up and the followers let go.
* en rising: load_on and asleep follow at once, and collector_off falls only once the core
* conducts (20 uA into the header's gate), so stage 2's collector supply comes up after vb2.
* Current with en low at 2.2 V, by hand: the cascode divider (6.4 uA) and the start pull-up
* (0.7 uA) are opened, every mirror gate sits at its rail, and x1, x2, k and start are clamped low
* (xmn2 alone would draw 43 uA), so only leakage is left. That is mostly the load (1000 um) and the
* header (3000 um) off with 2.2 V across, a few nA cold and tens of nA at 85 C.

* cascode gate at 0.85 vdd
* The reference devices conduct before their loops are up, so each is cascoded, and its collector
* stays a threshold below vcas however fast vdd ramps. On en rising the supply is already up, and the
* kick then lifted the eight units' collector to 1.43 V while vcas stood at full height, so vcas
* now rises through 44k into 2 pF (90 ns) and the core starts under a lower cascode gate.
xmcasoff vtop asleep vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; opens the 345k divider when asleep
xrcas1 vtop vcas vss rhigh w=0.5u l=18u
xrcas2 vcas vss vss rhigh w=0.5u l=103u
xccas vcas vss cap_cmim w=36u l=36u

* delta-VBE core, 20 uA a leg at 27 C
xq1 a a vss vss npn13G2 Nx=1                 ; one unit
xq2_1 c8 a e0 vss npn13G2 Nx=1                ; eight units, delta VBE = Vt ln 8
xq2_2 c8 a e0 vss npn13G2 Nx=1
xq2_3 c8 a e0 vss npn13G2 Nx=1
xq2_4 c8 a e0 vss npn13G2 Nx=1
xq2_5 c8 a e0 vss npn13G2 Nx=1
xq2_6 c8 a e0 vss npn13G2 Nx=1
xq2_7 c8 a e0 vss npn13G2 Nx=1
xq2_8 c8 a e0 vss npn13G2 Nx=1
xmcas8 g vcas c8 vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; cascode, holds the eight units' VCE a threshold below vcas
xr1 e0 vss vss rppd w=2u l=21.34u          ; 2.79k, Vt ln 8 / R1 sets 12.0 mA in the array at 27 C
* The PMOS diode sits on the degenerated leg, so the loop gain at the operating point is 1/(1 + gm R1).
xmpb g g vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; mirror unit, 20 uA at about 0.9 V VSG
xmpa a g vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; mirror unit

* start-up and flag
xmleak start asleep vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak pull-up, on while awake
xmstartoff start asleep vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkick g start vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; pulls the mirror gate while the flag is high
xmsense sense g vdd vdd sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; quarter unit, 5 uA at the operating point
xmsensed sense sense vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; flag mirror input, same size as xmflag
xmflag start sense vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; 5 uA against the pull-up, flips at a tenth of the core current

* servo tail current
xmib ibias g vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; one unit, 20 uA PTAT

* array reference, two units at 150 uA each
* Each follower below is an NMOS stage into a PMOS mirror, because a source or emitter follower has no headroom at 1.8 V.
xmref x1 g vdd vdd sg13_hv_pmos w=300u l=1u ng=30 as=60p ad=57p ps=332u pd=311.4u   ; 15 units, 300 uA
xqr1 cr rb vss vss npn13G2 Nx=1              ; 150 uA, the array's density
xqr2 cr rb vss vss npn13G2 Nx=1
xmcasr x1 vcas cr vss sg13_hv_nmos w=40u l=0.45u ng=4 as=8.5p ad=8.5p ps=45u pd=45u   ; cascode, so x1 can swing to vdd while Qr stays low
xrbleed cr vss vss rhigh w=0.5u l=121u       ; 400k, keeps a few uA in the cascode so cr stays low before Qr conducts
xrref vbb rb vss rppd w=1u l=311.1u      ; 80k, 40 times R_B for the same base drop as the array
xcc1 x1 rb cap_cmim w=14u l=14u          ; 0.3 pF Miller compensation, small so that rb keeps pace with the array base
xmn1 y1 x1 s1 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; VGS about 0.75 V at 10 uA
xrs1 s1 vss vss rhigh w=0.5u l=6.08u     ; 20k, sets x1 near 1 V and lowers the loop gain
xmpd1 y1 y1 vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; mirror input, W/L 10 for a low VSG
xmout1 vbb y1 vdd vdd sg13_hv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u   ; 1:5, supplies the array base current
xrpd1 vbb vss vss rhigh w=0.5u l=12.25u  ; 40k, keeps the follower conducting
xrb vbb in vss rppd w=1u l=7.512u        ; R_B, 2k

* VBE/R current for the stage-2 bias
xmqa k g vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; one unit
xqa ka p vss vss npn13G2 Nx=1                 ; one unit at 20 uA sets the VBE
xmcasa k vcas ka vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; cascode
xrc p vss vss rppd w=1u l=103.3u         ; 26.6k, about 28 uA of VBE/R
xcc3 k p cap_cmim w=36u l=36u            ; 2 pF Miller compensation
xmn3 y3 k s3 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; VGS about 0.8 V at 28 uA
xrs3 s3 vss vss rhigh w=0.5u l=1.45u     ; 5k degeneration
xmpd3 y3 y3 vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; mirror unit
xmp3 p y3 vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u    ; mirror unit, feeds rc

* stage-2 replica, one unit at 450 uA
xmi2p x2 g vdd vdd sg13_hv_pmos w=140u l=1u ng=14 as=29.6p ad=26.6p ps=165.9u pd=145.3u   ; PTAT share, 7 units, 140 uA
xmi2c x2 y3 vdd vdd sg13_hv_pmos w=220u l=1u ng=22 as=44.8p ad=41.8p ps=249u pd=228.4u   ; VBE/R share, 11 units, 310 uA, the split that keeps stage 2 flat
xq2r c2r vb2 e2r vss npn13G2 Nx=1             ; 450 uA, the stage-2 density
xmcas2 x2 vdd c2r vss sg13_hv_nmos w=600u l=0.45u ng=60 as=102p ad=102p ps=660u pd=660u   ; cascode on vdd, wide for a low VGS, so the replica keeps its VCE at ss_cold and 1.8 V
xre2r e2r vss vss rppd w=2u l=7.0u       ; 940 ohm, 20 times the stage-2 emitter resistor
xcc2 x2 vb2 cap_cmim w=63u l=63u         ; 6 pF Miller compensation against the 17 pF on vb2
xmn2 y2 x2 s2 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; VGS about 0.75 V at 10 uA
xrs2 s2 vss vss rhigh w=0.5u l=9.16u     ; 30k, sets x2 near 1.1 V
xmpd2 y2 y2 vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; mirror input, W/L 10 for a low VSG
xmout2 vb2 y2 vdd vdd sg13_hv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u   ; 1:5, supplies the stage-2 base current with 0.45 V VSD at 1.8 V
xrpd2 vb2 vss vss rhigh w=0.5u l=12.25u  ; 40k, keeps the follower conducting
* vb2 start-up divider
* While start is high, and for about 0.4 us after, a 1.2k and 2k divider holds vb2 near
* 0.62 vdd (lower at ss_cold, where the bases load it), so the output stage already carries
* milliamps as vdd passes 1.6 V and its VCE never follows the supply ramp up. It is stiff because
* the replica saturates until its PMOS current is up, and its base current would otherwise pull
* vb2 down. The flag falls while the replica is still coming up, so the first inverter's weak
* pull-up and 1 pF stretch it. The top switch still weakens with that slow edge while the bottom
* one opens sharply, so the legs let go in the wrong order at the ss, -40 C, bcs crossing. Both
* legs switched from one squared edge fix that, but then the amplifier's DC operating point no
* longer converges, so the release stays as it is.
xminvp startb start vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak pull-up for the delay
xminvn startb start vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcdelay startb vss cap_cmim w=26u l=26u    ; 1 pF
xminv2p startd startb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminv2n startd startb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpreup preup startb vdd vdd sg13_hv_pmos w=100u l=0.45u ng=10 as=17p ad=17p ps=110u pd=110u   ; wide, so the switch conducts at a low supply
xrpreup preup vb2 vss rppd w=2u l=9.09u     ; 1.2k, stiff enough against the bases with 7 pF of the decoupling on vss
xmpredn predn startd vss vss sg13_hv_nmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xrpredn vb2 predn vss rppd w=2u l=15.3u     ; 2k

* power-down clamps
xmgoff g bias_on vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.4u pd=22.4u   ; the mirror gates up within a few ns
xmx1off x1 asleep vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmx2off x2 asleep vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; against the 450 uA of the replica mirror while g rises
xmkoff k asleep vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmy1off y1 bias_on vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmy2off y2 bias_on vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmy3off y3 bias_on vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsenseoff sense asleep vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmibiasoff ibias asleep vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vbb is pulled down so the array's base empties through R_B in about 0.25 us, not 5 us through xrpd1
xmvbboff vbb asleep vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* vb2 is pulled down too, because its 10 pF to vdd would otherwise draw uA from the supply for
* microseconds while xrpd2 discharges it. The pull-down is slow (about 50 uA), so the replica's
* mirrors are off before its base falls; a fast one lifted the replica's collector to 1.31 V.
xmvb2off vb2 asleep vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* en buffer, load_on drives the load's gate pull-up in the servo
xmenbp enb en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmenbn enb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmonp load_on enb vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmonn load_on enb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bias release, late on en falling
* The discharge runs on the flag mirror's current, so it stops once the core lets go; the keeper
* then finishes the edge, and both sit behind a switch that opens as soon as en rises.
xmawakep awake enb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmawaken awake enb tail vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmawakesink tail sense vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 5 uA, a copy of xmflag
xmawakekeep tail asleep vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcawake awake vss cap_cmim w=10u l=10u        ; 0.15 pF, about 40 ns to vdd/2
xmasleepp asleep awake vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmasleepn asleep awake vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbiasonp bias_on asleep vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbiasonn bias_on asleep vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stage-2 header gate
* It is pulled up at once on en falling. On en rising it is pulled down by 20 uA from the flag
* mirror, so nothing moves until the core conducts, and the header's Miller plateau then lifts the
* collector supply over about 0.15 us with vb2 already up. The gate then drifts to vss at the same
* current. A regenerative kick below vdd/2 stopped the 1 us supply ramp at ff_cold with
* 'timestep too small', so there is none.
xmhoffp collector_off load_on vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4 as=6.8p ad=6.8p ps=44u pd=44u   ; the header's gate ahead of asleep
xmhonn collector_off load_on hsink vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmhsink hsink sense vss vss sg13_hv_nmos w=8u l=2u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u   ; 20 uA, four copies of xmflag

.ends lna_bias
