* lna_coupling: 15 parallel MIM capacitors on one Metal5 bottom plate, 127 pF

.subckt lna_coupling a b vss

* 15 x 75 um x 75 um is 127 pF, 8.5 ohm at 150 MHz, and at most 5625 um2 each
* a is the Metal5 bottom plate (pad side), b the top plate (amplifier side)
xc01 b a cap_cmim w=75u l=75u
xc02 b a cap_cmim w=75u l=75u
xc03 b a cap_cmim w=75u l=75u
xc04 b a cap_cmim w=75u l=75u
xc05 b a cap_cmim w=75u l=75u
xc06 b a cap_cmim w=75u l=75u
xc07 b a cap_cmim w=75u l=75u
xc08 b a cap_cmim w=75u l=75u
xc09 b a cap_cmim w=75u l=75u
xc10 b a cap_cmim w=75u l=75u
xc11 b a cap_cmim w=75u l=75u
xc12 b a cap_cmim w=75u l=75u
xc13 b a cap_cmim w=75u l=75u
xc14 b a cap_cmim w=75u l=75u
xc15 b a cap_cmim w=75u l=75u

* bottom plate to substrate
* the plate is 5 x 3 MIMs at a 77 um pitch, 385 um x 231 um: 88935 um2 at 7.136 aF/um2
* plus 1232 um of edge at 27.527 aF/um, from the kit's Metal5 layer capacitances
csub a vss 0.669p
.ends lna_coupling
