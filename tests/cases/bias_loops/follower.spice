* made-up cells for the loop-break tests

.subckt lna_bias in p vdd vss
xqa k p vss vss npn13G2 Nx=1
xrc p vss vss rppd w=1u l=100u    ; 26k
xcc3 k p cap_cmim w=36u l=36u
xmn3 y3 k s3 vss sg13_hv_nmos w=10u l=1u ng=1
xrs3 s3 vss vss rhigh w=0.5u l=1.45u
xmpd3 y3 y3 vdd vdd sg13_hv_pmos w=20u l=1u
+ ng=2
xmp3 p y3 vdd vdd sg13_hv_pmos w=20u l=1u ng=2
xmsplit y4
+ k vss vss sg13_hv_nmos w=1u l=1u
xmalone y4 lone vss vss sg13_hv_nmos w=1u l=1u
mmk k vdd vdd vdd sg13_lv_pmos w=1u l=1u
.ends lna_bias

.subckt lna_other a b vss
xmn9 a k b vss sg13_hv_nmos w=1u l=1u
.ends lna_other
